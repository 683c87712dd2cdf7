// ------------------------------------------------------------------ //
// capacitor_bank.va: node capacitance with the binary trim law       //
// ------------------------------------------------------------------ //
// Capacitances are per side. A trim pin above half the supply switches
// its bit's weight onto the node. The pins are static, so the
// comparison never switches while the node integrates. The mode pin
// selects the 25 MHz law (suffix _25), which holds the mode unit and
// what the off halves take from the node.

module capacitor_bank_model(outp, outn, trim4, trim3, trim2, trim1, trim0, mode, vdd, vss);
    inout outp, outn, trim4, trim3, trim2, trim1, trim0, mode, vdd, vss;
    electrical outp, outn, trim4, trim3, trim2, trim1, trim0, mode, vdd, vss;

    parameter real c0      = 2p  from (0:inf);
    parameter real weight0 = 0   from [0:inf);
    parameter real weight1 = 0   from [0:inf);
    parameter real weight2 = 0   from [0:inf);
    parameter real weight3 = 0   from [0:inf);
    parameter real weight4 = 0   from [0:inf);

    parameter real c0_25      = 2p  from (0:inf);
    parameter real weight0_25 = 0   from [0:inf);
    parameter real weight1_25 = 0   from [0:inf);
    parameter real weight2_25 = 0   from [0:inf);
    parameter real weight3_25 = 0   from [0:inf);
    parameter real weight4_25 = 0   from [0:inf);

    real threshold;
    real half;
    real capacitance;

    analog begin
        // ------------------------------------------------------------ C(code)
        threshold = 0.5*V(vdd, vss);
        half = V(mode, vss) > threshold;
        capacitance = half ? c0_25 : c0;
        if (V(trim0, vss) > threshold) capacitance = capacitance + (half ? weight0_25 : weight0);
        if (V(trim1, vss) > threshold) capacitance = capacitance + (half ? weight1_25 : weight1);
        if (V(trim2, vss) > threshold) capacitance = capacitance + (half ? weight2_25 : weight2);
        if (V(trim3, vss) > threshold) capacitance = capacitance + (half ? weight3_25 : weight3);
        if (V(trim4, vss) > threshold) capacitance = capacitance + (half ? weight4_25 : weight4);

        // ------------------------------------------------------------ node
        I(outp, vss) <+ ddt(capacitance*V(outp, vss));
        I(outn, vss) <+ ddt(capacitance*V(outn, vss));
    end
endmodule
