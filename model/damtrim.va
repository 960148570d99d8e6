// damtrim amplifier: the driver less its feedback network

`include "constants.vams"
`include "disciplines.vams"
`include "offset.vams"

module damtrim_amp(ip, in, outp, outn, vocm, ib, pd, t5, t4, t3, t2, t1, t0, vdd, vss);
    inout ip, in, outp, outn, vocm, ib, pd, t5, t4, t3, t2, t1, t0, vdd, vss;
    electrical ip, in, outp, outn, vocm, ib, pd, t5, t4, t3, t2, t1, t0, vdd, vss;
    electrical stage1, stage2, common;

    parameter real a0 = 1e4 from (1:inf);
    parameter real gbw = 10e6 from (0:inf);
    parameter real fp2 = 30e6 from (0:inf);
    parameter real tz = 0;
    parameter real c2 = 0 from (-1:inf);
    parameter real sr = 5e6 from (0:inf);
    parameter real vos = `VOS_SIGMA;
    parameter real lsb = 0.25e-3 from [0:inf);
    parameter real ocm = 0;
    parameter real fcm = 5e6 from (0:inf);
    parameter real idd = 100e-6 from [0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real rib = 300e3 from (0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real vlogic = 0.05 from (0:inf);
    parameter real vknee = 0.1e-3 from (0:inf);
    parameter real roff = 1e9 from (0:inf);
    parameter real rsw = 10e3 from (0:inf);

    real wu, w2, wcm, half, on, sign, magnitude, trim, vin, rail, held, gout;

    analog begin
        wu = 2 * `M_PI * gbw;
        w2 = 2 * `M_PI * fp2;
        wcm = 2 * `M_PI * fcm;

        // power-down and trim code, read as smooth logic levels
        half = V(vdd, vss) / 2;
        on = 0.5 * (1 - tanh((V(pd, vss) - half) / vlogic));
        sign = 0.5 * (1 + tanh((V(t5, vss) - half) / vlogic));
        magnitude = 0.5 * ((1 + tanh((V(t0, vss) - half) / vlogic)) + 2 * (1 + tanh((V(t1, vss) - half) / vlogic))
            + 4 * (1 + tanh((V(t2, vss) - half) / vlogic)) + 8 * (1 + tanh((V(t3, vss) - half) / vlogic))
            + 16 * (1 + tanh((V(t4, vss) - half) / vlogic)));
        trim = (1 - 2 * sign) * magnitude * lsb;
        vin = V(ip, in) + vos + trim;

        // stage 1: slew-limited integrator with the dominant pole at gbw / a0, whose dc gain
        // falls as a0 / (1 + c2 v^2) with the differential output v
        I(stage1) <+ V(stage1) * (1 + c2 * V(stage2) * V(stage2)) / a0 - sr / wu * tanh(wu * vin / sr);
        I(stage1) <+ ddt(V(stage1)) / wu;

        // the differential output cannot pass the supply, so stage 1 is held there when the loop is
        // open or unstable; the smooth clamp is linear to within (vknee / rail)^2 inside it
        rail = V(vdd, vss);
        held = (sqrt(pow(V(stage1) + rail, 2) + vknee * vknee) - sqrt(pow(V(stage1) - rail, 2) + vknee * vknee)) / 2;
        I(stage1) <+ V(stage1) - held;

        // stage 2: second pole, and a zero of time constant tz
        I(stage2) <+ V(stage2) - V(stage1) - tz * ddt(V(stage1));
        I(stage2) <+ ddt(V(stage2)) / w2;

        // common-mode loop; in power-down it rests at vocm, because with the outputs released the
        // integrator would otherwise wind up without bound
        I(common) <+ on * ((V(outp, vss) + V(outn, vss)) / 2 - V(vocm, vss) - ocm) + (1 - on) * V(common, vocm);
        I(common) <+ ddt(V(common)) / wcm;

        // outputs through rout, which stays small because the fitted response already holds the
        // loads that it was measured with; in power-down only roff is left
        gout = on / rout + (1 - on) / roff;
        I(outp, vss) <+ (V(outp, vss) - V(common) - V(stage2) / 2) * gout;
        I(outn, vss) <+ (V(outn, vss) - V(common) + V(stage2) / 2) * gout;

        I(ip, vss) <+ cin * ddt(V(ip, vss));
        I(in, vss) <+ cin * ddt(V(in, vss));
        // supply and reference pin; in power-down ib is switched to vss through rsw, so the
        // reference's current comes from vss and vdd carries nothing
        I(vdd, vss) <+ on * idd;
        I(vdd, ib) <+ on * V(vdd, ib) / rib;
        I(ib, vss) <+ (1 - on) * V(ib, vss) / rsw;
    end
endmodule
