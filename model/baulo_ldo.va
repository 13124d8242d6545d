// Baulo regulator, behavioural model of baulo_analog for OpenVAF
`include "constants.vams"
`include "disciplines.vams"

module baulo_ldo(VIN, VOUT, SENSE, VREF, VCCD, VSS, BIAS_EN, AMP_EN, ILIM_EN, TAP0, TAP1, TAP2);
    inout VIN, VOUT, SENSE, VREF, VCCD, VSS;
    input BIAS_EN, AMP_EN, ILIM_EN, TAP0, TAP1, TAP2;

    // ILIM_EN is a pin only: the soft-start current limit is not modelled
    electrical VIN, VOUT, SENSE, VREF, VCCD, VSS, BIAS_EN, AMP_EN, ILIM_EN, TAP0, TAP1, TAP2;
    electrical drive;

    // P1: EKV interpolation, DIBL and output conductance, mobility reduction
    parameter real beta = 1.0 from (0:inf);
    parameter real vth = 1.0;
    parameter real slope = 1.5 from [1:inf);
    parameter real dibl = 0.0;
    parameter real clm = 0.0;
    parameter real clm2 = 0.0;
    parameter real theta = 0.0 from [0:inf);

    // amplifier and follower: gate = track VIN + offset + gain (FB - VREF), one pole
    parameter real gain = 100 from (0:inf);
    parameter real track = 1.0;
    parameter real offset = 0.0;
    parameter real pole = 1e6 from (0:inf);
    parameter real bottom0 = 0.0;
    parameter real bottom1 = 0.0;
    parameter real headroom = 0.1;

    // divider
    parameter real ratio0 = 0.6667 from (0:1);
    parameter real ratio1 = 0.48 from (0:1);
    parameter real ratio2 = 0.3636 from (0:1);
    parameter real rdiv = 400e3 from (0:inf);

    // supply currents, linear in VIN about vfit
    parameter real vfit = 4.0;
    parameter real iloop = 80e-6;
    parameter real iloop_slope = 0.0;
    parameter real ion = 3e-6;
    parameter real ion_slope = 0.0;
    parameter real rref = 2.5e6 from (0:inf);

    // power-down discharge and logic thresholds
    parameter real rdis = 1e3 from (0:inf);
    parameter real vccd_on = 1.0;
    parameter real smooth = 0.02 from (0:inf);

    real ut, vin, vsd, vsd_pos, fb, sel0, sel1, sel2, ratio, vccd_ok, bias_on, amp_on;
    real gate, bottom, top, target, vp, forward, reverse, current, supply;

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x > 0)
                softplus = x + width * ln(1 + exp(-x / width));
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    analog function real high;
        input x, width;
        real x, width;
        begin
            high = 0.5 * (1 + tanh(x / width));
        end
    endfunction

    analog begin
        ut = $vt;
        vin = V(VIN, VSS);

        // control pins at half VCCD, gated by VCCD present
        vccd_ok = high(V(VCCD, VSS) - vccd_on, smooth);
        bias_on = vccd_ok * high(V(BIAS_EN, VSS) - 0.5 * V(VCCD, VSS), smooth);
        amp_on = bias_on * high(V(AMP_EN, VSS) - 0.5 * V(VCCD, VSS), smooth);
        sel0 = vccd_ok * high(V(TAP0, VSS) - 0.5 * V(VCCD, VSS), smooth);
        sel1 = vccd_ok * high(V(TAP1, VSS) - 0.5 * V(VCCD, VSS), smooth);
        sel2 = vccd_ok * high(V(TAP2, VSS) - 0.5 * V(VCCD, VSS), smooth);

        // divider
        I(SENSE, VSS) <+ V(SENSE, VSS) / rdiv;
        ratio = (sel0 * ratio0 + sel1 * ratio1 + sel2 * ratio2) / (sel0 + sel1 + sel2 + 1e-9);
        fb = ratio * V(SENSE, VSS);

        // amplifier: P1's VSG target between the follower's limits, then its pole
        gate = track * vin + offset + gain * (fb - V(VREF, VSS));
        bottom = bottom0 + bottom1 * vin;
        top = vin - headroom;
        gate = bottom + softplus(gate - bottom, smooth);
        gate = top - softplus(top - gate, smooth);
        target = vin - gate;
        I(drive, VSS) <+ V(drive, VSS) - target;
        I(drive, VSS) <+ ddt(V(drive, VSS) / (2 * `M_PI * pole));

        // P1, gate pulled to VIN when disabled
        vsd = V(VIN, VOUT);
        vsd_pos = softplus(vsd, smooth);
        vp = amp_on * V(drive, VSS) - vth + dibl * vsd_pos;
        forward = pow(softplus(vp / (2 * slope * ut), 1), 2);
        reverse = pow(softplus((vp - slope * vsd) / (2 * slope * ut), 1), 2);
        current = 2 * slope * beta * ut * ut * (forward - reverse)
                  * (1 + clm * vsd_pos + clm2 * vsd_pos * vsd_pos) / (1 + theta * softplus(vp, smooth));
        I(VIN, VOUT) <+ current;
        I(VOUT, VSS) <+ (1 - amp_on) * V(VOUT, VSS) / rdis;

        // quiescent and reference currents
        supply = high(vin - 1.0, 0.1);
        I(VIN, VSS) <+ supply * (ion + ion_slope * (vin - vfit) + bias_on * (iloop + iloop_slope * (vin - vfit)));
        I(VREF, VSS) <+ V(VREF, VSS) / rref;
    end
endmodule
