// ------------------------------------------------------------------ //
// wires.va: route capacitance of a node pair                         //
// ------------------------------------------------------------------ //

module wires_model(p, n, vss);
    inout p, n, vss;
    electrical p, n, vss;

    parameter real c = 0  from [0:inf);   // per side

    analog begin
        I(p, vss) <+ ddt(c*V(p, vss));
        I(n, vss) <+ ddt(c*V(n, vss));
    end
endmodule
