// ------------------------------------------------------------------------------
// nunrc_filter.va  behavioural model of the NUNRC filter
// ------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// ------------------------------------------------------------------------------
// Op-amp
// ------------------------------------------------------------------------------
// XP, XN are the inputs, YP, YN the outputs and D holds the input difference
// behind the second pole. OUTP rises with INP, as in nunrc_ota.
`define OPAMP(xp, xn, yp, yn, d) \
    I(d, vssa)  <+ V(d, vssa) - V(xp, xn); \
    I(d, vssa)  <+ ddt(V(d, vssa)) / (`M_TWO_PI * fp2); \
    idiff        = gm * V(d, vssa) / 2 \
                 - (swing(V(yp) - vmid, vlim) - swing(V(yn) - vmid, vlim)) / (2 * rout); \
    icm          = gmc * ((V(xp) + V(xn)) / 2 - vmid) \
                 - goc * ((V(yp) + V(yn)) / 2 - vmid); \
    I(vssa, yp) <+ icm + idiff; \
    I(vssa, yn) <+ icm - idiff; \
    I(xp, vssa) <+ cin * ddt(V(xp, vssa)); \
    I(xn, vssa) <+ cin * ddt(V(xn, vssa)); \
    I(yp, vssa) <+ cout * ddt(V(yp, vssa)); \
    I(yn, vssa) <+ cout * ddt(V(yn, vssa));

`define RES(a, b, r) I(a, b) <+ V(a, b) / ((r) * rscale);
`define CAP(a, b, c) I(a, b) <+ (c) * ddt(V(a, b));

// ------------------------------------------------------------------------------
// Bandwidth gate
// ------------------------------------------------------------------------------
// VG is the virtual ground, CX the added capacitor's free plate and OUT the
// integrator output. While bw is 1 the series gate joins CX to VG through
// rbw. While bw is 0 the discharge gate holds CX at OUT, so the added
// capacitor carries no current. A zero rbw joins CX to VG directly.
`define GATE(vg, cx, out) \
    if (bw == 1) begin \
        if (rbw > 0) \
            I(vg, cx) <+ V(vg, cx) / rbw; \
        else \
            V(vg, cx) <+ 0; \
    end else \
        V(cx, out) <+ 0;

module nunrc_filter_model(inp, inn, outp, outn, vdda, vssa);
    inout inp, inn, outp, outn, vdda, vssa;
    electrical inp, inn, outp, outn, vdda, vssa;
    electrical x1p, x1n, y1p, y1n, d1;
    electrical x2p, x2n, y2p, y2n, d2;
    electrical x3p, x3n, d3;
    electrical c1xp, c1xn, caxp, caxn, cbxp, cbxn;

    // --------------------------------------------------------------------------
    // Op-amp parameters
    // --------------------------------------------------------------------------
    // The defaults are round typical figures. The model bench sets every one
    // from its block simulations at the corner.
    parameter real gain = 1000    from (0:inf);  // differential DC gain, gm rout
    parameter real rout = 360e3   from (0:inf);  // differential output resistance, per side
    parameter real fu   = 4e9     from (0:inf);  // unity-gain frequency into cout alone
    parameter real fp2  = 160e6   from (0:inf);  // second pole, of the transconductance
    parameter real cin  = 1.7e-12 from [0:inf);  // input capacitance, per side
    parameter real gmc  = -9e-6;                 // common-mode transconductance
    parameter real goc  = 0.5e-6  from [0:inf);  // common-mode output conductance
    parameter real vlim = 1e3     from (0:inf);  // output limit, gain halves at 0.881 vlim

    // --------------------------------------------------------------------------
    // Filter parameters
    // --------------------------------------------------------------------------
    parameter real rin    = 34e3     from (0:inf);  // A1 input, less the source
    parameter real ru     = 35e3     from (0:inf);  // RF, R1, R4 and R3
    parameter real rq     = 59.7e3   from (0:inf);  // A2 damping, sets Q
    parameter real rc     = 280e3    from (0:inf);  // A3 common-mode path, each of four
    parameter real c1     = 7.26e-12 from (0:inf);  // A1 integrating capacitor
    parameter real cab    = 4.25e-12 from (0:inf);  // CA and CB
    parameter real cwx    = 20e-15   from [0:inf);  // wiring, each virtual ground
    parameter real cwy    = 40e-15   from [0:inf);  // wiring, A1 and A2 outputs
    parameter real cwout  = 60e-15   from [0:inf);  // wiring, each macro output
    parameter real rscale = 1        from (0:inf);  // every filter resistor together

    // --------------------------------------------------------------------------
    // Bandwidth parameters
    // --------------------------------------------------------------------------
    parameter integer bw  = 0        from [0:1];    // 1 adds C1X, CAX and CBX (0.5 MHz)
    parameter real c1x    = 7.1e-12  from [0:inf);  // C1X, beside C1
    parameter real cax    = 4.15e-12 from [0:inf);  // CAX, beside CA
    parameter real cbx    = 4.15e-12 from [0:inf);  // CBX, beside CB
    parameter real rbw    = 30       from [0:inf);  // series gate, on
    parameter real cwcx   = 10e-15   from [0:inf);  // wiring, each added plate

    real gm, cout, vmid, idiff, icm;

    // Each side's share of the differential output current through rout. Its
    // slope is cosh^2(v / vlim), so the gain of an output held at v falls as
    // 1 - tanh^2(v / vlim).
    analog function real swing;
        input v, limit;
        real v, limit;
        swing = v / 2 + limit * sinh(2 * v / limit) / 4;
    endfunction

    analog begin
        gm   = gain / rout;
        cout = gm / (`M_TWO_PI * fu);
        vmid = (V(vdda) + V(vssa)) / 2;

        // A1 lossy integrator
        `RES(inp, x1n, rin)
        `RES(inn, x1p, rin)
        `RES(y1p, x1n, ru)
        `RES(y1n, x1p, ru)
        `CAP(x1n, y1p, c1)
        `CAP(x1p, y1n, c1)
        `CAP(c1xn, y1p, c1x)
        `CAP(c1xp, y1n, c1x)
        `GATE(x1n, c1xn, y1p)
        `GATE(x1p, c1xp, y1n)
        `OPAMP(x1p, x1n, y1p, y1n, d1)

        // A2 lossy integrator, R4 crossed from A3
        `RES(y1p, x2n, ru)
        `RES(y1n, x2p, ru)
        `RES(y2p, x2n, rq)
        `RES(y2n, x2p, rq)
        `RES(outp, x2n, ru)
        `RES(outn, x2p, ru)
        `CAP(x2n, y2p, cab)
        `CAP(x2p, y2n, cab)
        `CAP(caxn, y2p, cax)
        `CAP(caxp, y2n, cax)
        `GATE(x2n, caxn, y2p)
        `GATE(x2p, caxp, y2n)
        `OPAMP(x2p, x2n, y2p, y2n, d2)

        // A3 integrator, its negative output on OUTP
        `RES(y2p, x3n, ru)
        `RES(y2n, x3p, ru)
        `CAP(x3n, outn, cab)
        `CAP(x3p, outp, cab)
        `CAP(cbxn, outn, cbx)
        `CAP(cbxp, outp, cbx)
        `GATE(x3n, cbxn, outn)
        `GATE(x3p, cbxp, outp)
        `OPAMP(x3p, x3n, outn, outp, d3)

        // A3 common-mode path, each output to both inputs
        `RES(outp, x3p, rc)
        `RES(outp, x3n, rc)
        `RES(outn, x3p, rc)
        `RES(outn, x3n, rc)

        // wiring
        `CAP(x1p, vssa, cwx)
        `CAP(x1n, vssa, cwx)
        `CAP(x2p, vssa, cwx)
        `CAP(x2n, vssa, cwx)
        `CAP(x3p, vssa, cwx)
        `CAP(x3n, vssa, cwx)
        `CAP(y1p, vssa, cwy)
        `CAP(y1n, vssa, cwy)
        `CAP(y2p, vssa, cwy)
        `CAP(y2n, vssa, cwy)
        `CAP(outp, vssa, cwout)
        `CAP(outn, vssa, cwout)
        `CAP(c1xp, vssa, cwcx)
        `CAP(c1xn, vssa, cwcx)
        `CAP(caxp, vssa, cwcx)
        `CAP(caxn, vssa, cwcx)
        `CAP(cbxp, vssa, cwcx)
        `CAP(cbxn, vssa, cwcx)
    end
endmodule
