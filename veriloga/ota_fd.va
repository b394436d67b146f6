`include "constants.vams"
`include "disciplines.vams"

module ota_fd(vdd, vss, vinp, vinn, voutp, voutn, vocm, ibias);
    inout vdd, vss, vinp, vinn, voutp, voutn, vocm, ibias;
    electrical vdd, vss, vinp, vinn, voutp, voutn, vocm, ibias;
    electrical x;

    (*type="instance"*) parameter real gm = 796e-6 from (0:inf);
    parameter real rout = 1.026e6 from (0:inf);
    parameter real cout = 0.224e-12 from [0:inf);
    parameter real cin = 0.265e-12 from [0:inf);
    parameter real fp2 = 181e6 from (0:inf);
    parameter real gcm = 92e-6 from [0:inf);
    parameter real idd = 234.3e-6 from [0:inf);
    parameter real rbias = 31.0e3 from (0:inf);
    parameter real gclip = 10e-3 from (0:inf);
    parameter real vclip = 10e-3 from (0:inf);

    // smooth max(d, 0) without overflow
    analog function real knee;
        input d, w;
        real d, w;
        begin
            if (d > 0)
                knee = d + w * ln(1 + exp(-d / w));
            else
                knee = w * ln(1 + exp(d / w));
        end
    endfunction

    real vcm_err;

    analog begin
        // non-dominant pole, on a unit conductance
        I(x, vss) <+ V(x, vss) - V(vinp, vinn);
        I(x, vss) <+ ddt(V(x, vss)) / (2 * `M_PI * fp2);

        // output resistance and the CMFB both return to vocm, which draws no current
        vcm_err = (V(voutp, vss) + V(voutn, vss)) / 2 - V(vocm, vss);
        I(voutp, vss) <+ -gm / 2 * V(x, vss) + V(voutp, vocm) / rout + gcm * vcm_err;
        I(voutn, vss) <+  gm / 2 * V(x, vss) + V(voutn, vocm) / rout + gcm * vcm_err;
        I(voutp, vss) <+ cout * ddt(V(voutp, vss));
        I(voutn, vss) <+ cout * ddt(V(voutn, vss));

        // clipping to the rails
        I(voutp, vdd) <+ gclip * knee(V(voutp, vdd), vclip);
        I(voutn, vdd) <+ gclip * knee(V(voutn, vdd), vclip);
        I(vss, voutp) <+ gclip * knee(V(vss, voutp), vclip);
        I(vss, voutn) <+ gclip * knee(V(vss, voutn), vclip);

        I(vinp, vss) <+ cin * ddt(V(vinp, vss));
        I(vinn, vss) <+ cin * ddt(V(vinn, vss));

        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
