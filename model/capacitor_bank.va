// ------------------------------------------------------------------ //
// capacitor_bank.va: node capacitance with the binary trim law       //
// ------------------------------------------------------------------ //
// Capacitances are per side. A trim pin above half the supply switches
// its bit's weight onto the node. The pins are static, so the
// comparison never switches while the node integrates.

module capacitor_bank_model(outp, outn, trim4, trim3, trim2, trim1, trim0, vdd, vss);
    inout outp, outn, trim4, trim3, trim2, trim1, trim0, vdd, vss;
    electrical outp, outn, trim4, trim3, trim2, trim1, trim0, vdd, vss;

    parameter real c0      = 2p  from (0:inf);
    parameter real weight0 = 0   from [0:inf);
    parameter real weight1 = 0   from [0:inf);
    parameter real weight2 = 0   from [0:inf);
    parameter real weight3 = 0   from [0:inf);
    parameter real weight4 = 0   from [0:inf);

    real threshold;
    real capacitance;

    analog begin
        // ------------------------------------------------------------ C(code)
        threshold = 0.5*V(vdd, vss);
        capacitance = c0;
        if (V(trim0, vss) > threshold) capacitance = capacitance + weight0;
        if (V(trim1, vss) > threshold) capacitance = capacitance + weight1;
        if (V(trim2, vss) > threshold) capacitance = capacitance + weight2;
        if (V(trim3, vss) > threshold) capacitance = capacitance + weight3;
        if (V(trim4, vss) > threshold) capacitance = capacitance + weight4;

        // ------------------------------------------------------------ node
        I(outp, vss) <+ ddt(capacitance*V(outp, vss));
        I(outn, vss) <+ ddt(capacitance*V(outn, vss));
    end
endmodule
