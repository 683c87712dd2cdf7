// ------------------------------------------------------------------ //
// transconductor.va: tanh transconductor with its parasitics         //
// ------------------------------------------------------------------ //
// Currents, conductances and capacitances are per side. A positive
// input difference drives current into outp and out of outn. The input
// difference passes a first-order lag (tau) for the cell's excess phase,
// which sets the ladder's peaking near the cutoff.

module transconductor_model(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;
    electrical lagged;

    parameter real gm            = 314u  from (0:inf);
    parameter real imax          = 140u  from (0:inf);
    parameter real tau           = 0     from [0:inf);
    parameter real go            = 0     from [0:inf);
    parameter real cin           = 0     from [0:inf);
    parameter real cout          = 0     from [0:inf);
    parameter real cfb           = 0     from [0:inf);   // each input to the opposite output
    parameter real noise_white   = 0     from [0:inf);   // A^2/Hz
    parameter real noise_flicker = 0     from [0:inf);   // A^2, density noise_flicker/f

    real current;

    analog begin
        // ------------------------------------------------------------ excess phase
        I(lagged) <+ V(lagged) - V(inp, inn);
        I(lagged) <+ ddt(tau*V(lagged));

        // ------------------------------------------------------------ transfer
        current = imax*tanh(gm*V(lagged)/imax);
        I(outp, vss) <+ -current;
        I(outn, vss) <+ current;

        // ------------------------------------------------------------ output conductance
        I(outp, vss) <+ go*V(outp, vss);
        I(outn, vss) <+ go*V(outn, vss);

        // ------------------------------------------------------------ capacitance
        I(inp, vss)  <+ ddt(cin*V(inp, vss));
        I(inn, vss)  <+ ddt(cin*V(inn, vss));
        I(outp, vss) <+ ddt(cout*V(outp, vss));
        I(outn, vss) <+ ddt(cout*V(outn, vss));
        I(inp, outn) <+ ddt(cfb*V(inp, outn));
        I(inn, outp) <+ ddt(cfb*V(inn, outp));

        // ------------------------------------------------------------ output current noise
        I(outn, outp) <+ white_noise(noise_white, "white");
        I(outn, outp) <+ flicker_noise(noise_flicker, 1, "flicker");
    end
endmodule
