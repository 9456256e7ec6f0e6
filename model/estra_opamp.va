// ESTRA op-amp model

`include "constants.vams"
`include "disciplines.vams"

module estra_opamp(inp, inn, outp, outn, vcm, ibias, vdd, vss);
    inout inp, inn, outp, outn, vcm, ibias, vdd, vss;
    electrical inp, inn, outp, outn, vcm, ibias, vdd, vss;
    electrical first, second;

    parameter real a0 = 1e6 from (1:inf);
    parameter real gbw = 50e6 from (0:inf);
    parameter real fp2 = 1e12 from (0:inf);
    parameter real vlim = 1.2 from (0:inf);
    parameter real k3 = 0;
    // a sharp knee keeps the limit's own curvature out of the distortion at full scale
    parameter real sharpness = 8 from [2:inf);
    // 140 kohm holds the pin near 0.4 V at 10 uA, where the transistor op-amp's PMOS diode holds it at tt
    parameter real rbias = 140e3 from (0:inf);

    real vid, drive, tau1, tau2, vsat, x, vod;

    analog begin
        tau1 = a0 / (`M_TWO_PI * gbw);
        tau2 = 1 / (`M_TWO_PI * fp2);

        // input stage, drive = vid - k3 vid^3
        // A compressive cubic is carried by a tanh, so the drive never turns back at large inputs.
        vid = V(inp, inn);
        if (k3 > 0) begin
            vsat = 1 / sqrt(3 * k3);
            drive = vsat * tanh(vid / vsat);
        end else
            drive = vid - k3 * vid * vid * vid;

        // dominant pole, first + tau1 d(first)/dt = a0 drive
        I(first) <+ V(first) + tau1 * ddt(V(first)) - a0 * drive;

        // second pole
        I(second) <+ V(second) + tau2 * ddt(V(second)) - V(first);

        // output limit around vcm, vod = vlim x / (1 + |x|^n)^(1/n)
        x = V(second) / vlim;
        vod = vlim * x / pow(1 + pow(abs(x), sharpness), 1 / sharpness);
        V(outp, vss) <+ V(vcm, vss) + vod / 2;
        V(outn, vss) <+ V(vcm, vss) - vod / 2;

        // bias pin load
        I(vdd, ibias) <+ V(vdd, ibias) / rbias;
    end
endmodule
