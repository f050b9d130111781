// huamix mixer model

`include "disciplines.vams"

module huamix(rfp, rfn, lop, lon, ifp, ifn, en, trim0, trim1, trim2, trim3, trim4, trim5, vdd, vss);
    inout rfp, rfn, lop, lon, ifp, ifn, en, trim0, trim1, trim2, trim3, trim4, trim5, vdd, vss;
    electrical rfp, rfn, lop, lon, ifp, ifn, en, trim0, trim1, trim2, trim3, trim4, trim5, vdd, vss;

    // RF pair
    parameter real gm = 7m from (0:inf);
    parameter real itail = 1m from (0:inf);
    parameter real b = 0 from [-0.3:inf);
    parameter real rin = 100 from (0:inf);
    parameter real vrfcm = 0.55;

    // LO switching and IF load
    parameter real vw = 0.1 from (0:inf);
    parameter real rl = 620 from (0:inf);
    parameter real cif = 0.1p from [0:inf);

    // Offset, trim and bias
    parameter real vos = 0;
    parameter real iurl = 0.9m;
    parameter real iq = 0.3m from [0:inf);
    parameter real vlogic = 20m from (0:inf);

    real half, enabled, code, x, y, u, switching, offset;

    analog begin
        // Decode the control pins
        half = 0.5 * V(vdd, vss);
        enabled = 0.5 * (1 + tanh((V(en, vss) - half) / vlogic));
        code = 0.5 * (1 + tanh((V(trim0, vss) - half) / vlogic))
             + 1.0 * (1 + tanh((V(trim1, vss) - half) / vlogic))
             + 2.0 * (1 + tanh((V(trim2, vss) - half) / vlogic))
             + 4.0 * (1 + tanh((V(trim3, vss) - half) / vlogic))
             + 8.0 * (1 + tanh((V(trim4, vss) - half) / vlogic))
             + 16.0 * (1 + tanh((V(trim5, vss) - half) / vlogic));

        // Terminate the RF pins
        I(rfp, vss) <+ (V(rfp, vss) - vrfcm) / (0.5 * rin);
        I(rfn, vss) <+ (V(rfn, vss) - vrfcm) / (0.5 * rin);

        // Steer the tail current by the RF
        x = gm * V(rfp, rfn) / itail;
        y = tanh(x + b * x * x * x);

        // Steer it by the LO as a square-law pair does, fully beyond vw
        u = V(lop, lon) / vw;
        if (u >= 1)
            switching = 1;
        else if (u <= -1)
            switching = -1;
        else
            switching = u * sqrt(2 - u * u);

        // Split it between the IF pins
        I(ifp, vss) <+ enabled * 0.5 * itail * (1 + y * switching);
        I(ifn, vss) <+ enabled * 0.5 * itail * (1 - y * switching);

        // Load the IF nodes
        I(vdd, ifp) <+ V(vdd, ifp) / rl;
        I(vdd, ifn) <+ V(vdd, ifn) / rl;
        I(ifp, vss) <+ cif * ddt(V(ifp, vss));
        I(ifn, vss) <+ cif * ddt(V(ifn, vss));

        // Add the output offset and the trim DAC
        offset = vos + (2 * code - 63) * iurl;
        I(vdd, ifp) <+ enabled * 0.5 * (63 * abs(iurl) + offset) / rl;
        I(vdd, ifn) <+ enabled * 0.5 * (63 * abs(iurl) - offset) / rl;

        // Draw the bias current
        I(vdd, vss) <+ enabled * iq;
    end
endmodule
