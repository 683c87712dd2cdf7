// ------------------------------------------------------------------ //
// transconductor.va: clipping transconductor with its parasitics     //
// ------------------------------------------------------------------ //
// Currents, conductances and capacitances are per side. A positive
// input difference drives current into outp and out of outn. The input
// difference passes a first-order lag (tau) for the cell's excess phase,
// which sets the ladder's peaking near the cutoff.
//
// The degenerated pair stays linear until its tail current runs out and
// then clips, which x/(1 + |x|^knee)^(1/knee) follows for a knee of about
// 5, with imax the largest static current.
//
// A mode pin above half the supply selects the 25 MHz mode, with half B
// off. Each parameter has its 25 MHz twin (suffix _25), taken from the
// same block runs with the mode pin high.

module transconductor_model(inp, inn, outp, outn, mode, vdd, vss);
    inout inp, inn, outp, outn, mode, vdd, vss;
    electrical inp, inn, outp, outn, mode, vdd, vss;
    electrical lagged;

    parameter real gm               = 314u  from (0:inf);
    parameter real imax             = 140u  from (0:inf);
    parameter real knee             = 5     from [1:inf);
    parameter real tau              = 0     from [0:inf);
    parameter real go               = 0     from [0:inf);
    parameter real cin              = 0     from [0:inf);
    parameter real cout             = 0     from [0:inf);
    parameter real cfb              = 0     from [0:inf);   // each input to the opposite output
    parameter real noise_white      = 0     from [0:inf);   // A^2/Hz
    parameter real noise_flicker    = 0     from [0:inf);   // A^2, density noise_flicker/f

    parameter real gm_25            = 157u  from (0:inf);
    parameter real imax_25          = 70u   from (0:inf);
    parameter real knee_25          = 5     from [1:inf);
    parameter real tau_25           = 0     from [0:inf);
    parameter real go_25            = 0     from [0:inf);
    parameter real cin_25           = 0     from [0:inf);
    parameter real cout_25          = 0     from [0:inf);
    parameter real cfb_25           = 0     from [0:inf);
    parameter real noise_white_25   = 0     from [0:inf);
    parameter real noise_flicker_25 = 0     from [0:inf);

    real half;
    real g, limit, n, lag, gout, c_in, c_out, c_fb, white, flicker;
    real x, current;

    analog begin
        // ------------------------------------------------------------ mode
        half = V(mode, vss) > 0.5*V(vdd, vss);
        g       = half ? gm_25            : gm;
        limit   = half ? imax_25          : imax;
        n       = half ? knee_25          : knee;
        lag     = half ? tau_25           : tau;
        gout    = half ? go_25            : go;
        c_in    = half ? cin_25           : cin;
        c_out   = half ? cout_25          : cout;
        c_fb    = half ? cfb_25           : cfb;
        white   = half ? noise_white_25   : noise_white;
        flicker = half ? noise_flicker_25 : noise_flicker;

        // ------------------------------------------------------------ excess phase
        I(lagged) <+ V(lagged) - V(inp, inn);
        I(lagged) <+ ddt(lag*V(lagged));

        // ------------------------------------------------------------ transfer
        x = g*V(lagged)/limit;
        current = limit*x/pow(1 + pow(abs(x), n), 1/n);
        I(outp, vss) <+ -current;
        I(outn, vss) <+ current;

        // ------------------------------------------------------------ output conductance
        I(outp, vss) <+ gout*V(outp, vss);
        I(outn, vss) <+ gout*V(outn, vss);

        // ------------------------------------------------------------ capacitance
        I(inp, vss)  <+ ddt(c_in*V(inp, vss));
        I(inn, vss)  <+ ddt(c_in*V(inn, vss));
        I(outp, vss) <+ ddt(c_out*V(outp, vss));
        I(outn, vss) <+ ddt(c_out*V(outn, vss));
        I(inp, outn) <+ ddt(c_fb*V(inp, outn));
        I(inn, outp) <+ ddt(c_fb*V(inn, outp));

        // ------------------------------------------------------------ output current noise
        I(outn, outp) <+ white_noise(white, "white");
        I(outn, outp) <+ flicker_noise(flicker, 1, "flicker");
    end
endmodule
