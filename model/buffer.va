// ------------------------------------------------------------------ //
// buffer.va: follower as gain, output resistance, capacitance        //
// ------------------------------------------------------------------ //
// Per side. The followers' level shift is left out, so the output sits
// at gain times the input. cgs is kept between input and output, because
// the load's phase lag on it sets a conductance on node 3.

module buffer_model(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;

    parameter real gain = 0.9  from (0:inf);
    parameter real rout = 150  from (0:inf);
    parameter real cin  = 0    from [0:inf);
    parameter real cout = 0    from [0:inf);
    parameter real cgs  = 0    from [0:inf);

    analog begin
        // ------------------------------------------------------------ followers
        I(outp, vss) <+ (V(outp, vss) - gain*V(inp, vss))/rout;
        I(outn, vss) <+ (V(outn, vss) - gain*V(inn, vss))/rout;

        // ------------------------------------------------------------ capacitance
        I(inp, vss)  <+ ddt(cin*V(inp, vss));
        I(inn, vss)  <+ ddt(cin*V(inn, vss));
        I(outp, vss) <+ ddt(cout*V(outp, vss));
        I(outn, vss) <+ ddt(cout*V(outn, vss));
        I(inp, outp) <+ ddt(cgs*V(inp, outp));
        I(inn, outn) <+ ddt(cgs*V(inn, outn));
    end
endmodule
