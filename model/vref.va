// rigor-vref: behavioural model of the trimmed 1.200 V bandgap macro, continuous time.
//
//   vtop = VEB1(T, I1) - vos + I(R2B) (R2B + Rtrim(code, T))
//   VEB1 = vg0 - (vg0 - veb0) T/T0 - xti VT ln(T/T0) + nv VT ln(I1/i10)
//   dVEB = VT (nf ln(area) + nq ln(I1/I2)),  I2 = (dVEB - vos)/R1,  I(R2B) = I2 + ileak
//   vref = kdiv vtop + the supply's static law (line terms and the dropout knee)
//          + kdiv (supply ripple through the pre-regulator shelf, the filter's
//          pole and the core's shelf and roll-off), behind rout,
//   released after trelease once the supply monitor lets go, settling with tsettle,
//   vok after tvok inside vband while the pre-regulator is out of dropout.
//
// The model bench fits the parameters from block runs of the transistors at its corner
// and passes them as a card; the defaults below are a typical part rounded from such a fit
// at tt, for an integrator without a card; vdetect, vlogic, vedge, tfall and vband are not fitted.

`include "constants.vams"
`include "disciplines.vams"

module vref(vdda, vssa, dvdd, pd, trim0, trim1, trim2, trim3, trim4, trim5, vref, vok);
    inout vdda, vssa, dvdd, pd, trim0, trim1, trim2, trim3, trim4, trim5, vref, vok;
    electrical vdda, vssa, dvdd, pd, trim0, trim1, trim2, trim3, trim4, trim5, vref, vok;

    // states: delay timer, settle, vok timer, rejection sections, supply monitor and
    // dropout detector (a timer crosses 1 V after its time on a charge towards 1.5 V)
    electrical delay, settle, okay, hold, pre, filter, core, roll, monitor, regulated;

    // pnp pair
    parameter real tnom = 27.0;
    parameter real vg0 = 1.112 from (0.5:2.0);
    parameter real veb0 = 0.7263 from (0.3:1.0);
    parameter real xti = 5.527;
    parameter real i10 = 5.919e-06 from (0:inf);
    parameter real area = 8.0 from (1:inf);
    parameter real nf0 = 1.016 from (0.5:2.0);
    parameter real nf1 = 5.008e-05;
    parameter real nf2 = 1.02e-07;
    parameter real nq0 = 1.031 from (0.5:2.0);
    parameter real nq1 = 0.0001365;
    parameter real nq2 = 2.822e-07;
    parameter real nv = 1.025 from (0.5:2.0);
    parameter real dvbe = 0.0;

    // resistors at tnom
    parameter real r1 = 9125.0 from (0:inf);
    parameter real r2a = 8.212e+04 from (0:inf);
    parameter real r2b = 7.3e+04 from (0:inf);
    parameter real tc1 = -2.398e-06;
    parameter real tc2 = -6.467e-08;

    // trim ladder
    parameter real rzero = 111.6;
    parameter real rz1 = 0.1384;
    parameter real rz2 = 0.0003103;
    parameter real seg0 = 263.0;
    parameter real seg1 = 524.3;
    parameter real seg2 = 1048.0;
    parameter real seg3 = 2095.0;
    parameter real seg4 = 4188.0;
    parameter real seg5 = 8376.0;
    parameter real st1 = -2.146e-05;
    parameter real st2 = -6.322e-07;

    // the ladder's leakage to the substrate: a floor and a junction's exponential
    parameter real lk0 = -8.91e-10;
    parameter real lk1 = -7.685e-12;
    parameter real lkx = 2.369e-12;
    parameter real tlk = 11.37 from (0:inf);

    // core amplifier offset and output divider
    parameter real vos0 = -0.0002035;
    parameter real vos1 = -4.221e-07;
    parameter real vos2 = -2.881e-10;
    parameter real vosk = 1.141e-06;
    parameter real kdiv0 = 0.9875 from (0:1];
    parameter real kdiv1 = 3.941e-08;
    parameter real rout = 5.406e+04 from (0:inf);

    // supply rejection: pre-regulator shelf, filter pole, core shelf and its roll-off
    parameter real vnom = 5.0;
    parameter real apre = 0.0002606 from (0:1];
    parameter real fpre = 3.696e+05 from (0:inf);
    parameter real ffilter = 1.005e+06 from (0:inf);
    parameter real acore = 0.0009413 from (0:1];
    parameter real fcore = 2.995e+05 from (0:inf);
    parameter real froll = 5.344e+04 from (0:inf);
    // the floors' laws: ln(floor) moves by prev per volt of supply and pret1, pret2 with temperature
    parameter real prev = 0.06664;
    parameter real pret1 = 0.004375;
    parameter real pret2 = 5.955e-06;
    parameter real corev = -0.1209;
    parameter real coret1 = -0.001017;
    parameter real coret2 = -6.353e-06;

    // static supply law: line terms about vnom on the held supply, and the dropout knee as
    // eight smoothed hinges below their knots
    parameter real line1 = -6.914e-08;
    parameter real line2 = -4.972e-08;
    parameter real kneew = 0.02453 from (0:inf);
    parameter real vk0 = 2.064;
    parameter real vk1 = 2.138;
    parameter real vk2 = 2.211;
    parameter real vk3 = 2.285;
    parameter real vk4 = 2.358;
    parameter real vk5 = 2.432;
    parameter real vk6 = 2.505;
    parameter real vk7 = 2.579;
    parameter real kk0 = 0.002191;
    parameter real kk1 = 0.00124;
    parameter real kk2 = 0.0009311;
    parameter real kk3 = -0.0001643;
    parameter real kk4 = 0.002525;
    parameter real kk5 = -0.009587;
    parameter real kk6 = 0.001585;
    parameter real kk7 = 0.006808;

    // wake, vok and lockouts
    parameter real trelease = 3.042e-06 from (0:inf);
    parameter real tsettle = 3.235e-06 from (0:inf);
    parameter real tvok = 6.405e-05 from (0:inf);
    parameter real tfall = 50e-9 from (0:inf);
    parameter real vband = 1.0e-3 from (0:inf);
    // supply monitor and dropout detector: falling thresholds, hysteresis above them
    parameter real vmonitor = 1.97;
    parameter real vmonhys = 0.09787 from [0:inf);
    parameter real vdropout = 2.479;
    parameter real vdrophys = 0.05787 from [0:inf);
    parameter real vedge = 1e-3 from (0:inf);
    parameter real vdetect = 0.9;
    parameter real vlogic = 0.02 from (0:inf);

    real temp, dtemp, vt, rscale, code, rtrim, r2tot, nf, nq, ratio, dveb, vos, ileak, i1, i2, iupper;
    real veb1, vtop, target;
    real bit0, bit1, bit2, bit3, bit4, bit5, enable, let_go, settled, ripple, tnomk, floorpre, floorcore;
    real vdev, gate, knee, kneenom, shift;

    analog begin
        tnomk = tnom + `P_CELSIUS0;
        temp = $temperature;
        dtemp = temp - tnomk;
        vt = `P_K * temp / `P_Q;

        // trim code from the pins
        bit0 = 0.5 * (1 + tanh((V(trim0, vssa) - 0.5 * V(dvdd, vssa)) / vlogic));
        bit1 = 0.5 * (1 + tanh((V(trim1, vssa) - 0.5 * V(dvdd, vssa)) / vlogic));
        bit2 = 0.5 * (1 + tanh((V(trim2, vssa) - 0.5 * V(dvdd, vssa)) / vlogic));
        bit3 = 0.5 * (1 + tanh((V(trim3, vssa) - 0.5 * V(dvdd, vssa)) / vlogic));
        bit4 = 0.5 * (1 + tanh((V(trim4, vssa) - 0.5 * V(dvdd, vssa)) / vlogic));
        bit5 = 0.5 * (1 + tanh((V(trim5, vssa) - 0.5 * V(dvdd, vssa)) / vlogic));
        code = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4 + 32 * bit5;

        // divider ratios
        rscale = 1 + tc1 * dtemp + tc2 * dtemp * dtemp;
        rtrim = rzero + rz1 * dtemp + rz2 * dtemp * dtemp
                + rscale * (1 + st1 * dtemp + st2 * dtemp * dtemp)
                * (bit0 * seg0 + bit1 * seg1 + bit2 * seg2 + bit3 * seg3 + bit4 * seg4 + bit5 * seg5);
        r2tot = r2b * rscale + rtrim;
        vos = vos0 + vos1 * dtemp + vos2 * dtemp * dtemp + vosk * (code - 32) / 32;
        ileak = lk0 + lk1 * dtemp + lkx * exp(dtemp / tlk);
        nf = nf0 + nf1 * dtemp + nf2 * dtemp * dtemp;
        nq = nq0 + nq1 * dtemp + nq2 * dtemp * dtemp;

        // ptat term from the pnp ratio: Q2 takes R2B's current less the ladder's leakage,
        // Q1 takes R2A's; the ratio needs dveb, so iterate from the resistor ratio
        ratio = r2tot / (r2a * rscale);
        dveb = vt * (nf * ln(area) + nq * ln(ratio)) + dvbe;
        i2 = (dveb - vos) / (r1 * rscale);
        iupper = i2 + ileak;
        i1 = (iupper * r2tot - vos) / (r2a * rscale);
        dveb = vt * (nf * ln(area) + nq * ln(i1 / i2)) + dvbe;
        i2 = (dveb - vos) / (r1 * rscale);
        iupper = i2 + ileak;
        i1 = (iupper * r2tot - vos) / (r2a * rscale);
        dveb = vt * (nf * ln(area) + nq * ln(i1 / i2)) + dvbe;
        i2 = (dveb - vos) / (r1 * rscale);
        iupper = i2 + ileak;
        i1 = (iupper * r2tot - vos) / (r2a * rscale);

        // veb of the single pnp at its own current, with curvature
        veb1 = vg0 - (vg0 - veb0) * temp / tnomk - xti * vt * ln(temp / tnomk)
               + nv * vt * ln(i1 / i10);

        vtop = veb1 - vos + iupper * r2tot;
        target = (kdiv0 + kdiv1 * dtemp) * vtop;

        // supply monitor and dropout detector, each holding its state across its hysteresis; the
        // threshold moves only once the state is past half way, or the feedback would make the
        // detector switch a few vedge early
        I(monitor) <+ ddt(V(monitor)) - (0.5 * (1 + tanh((V(vdda, vssa) - vmonitor
                      - vmonhys * 0.5 * (1 - tanh((V(monitor) - 0.5) / 0.05))) / vedge)) - V(monitor)) / tfall;
        I(regulated) <+ ddt(V(regulated)) - (0.5 * (1 + tanh((V(vdda, vssa) - vdropout
                        - vdrophys * 0.5 * (1 - tanh((V(regulated) - 0.5) / 0.05))) / vedge))
                        - V(regulated)) / tfall;

        // power-down, supply lockout and missing dvdd
        enable = 0.25 * (1 - tanh((V(pd, vssa) - 0.5 * V(dvdd, vssa)) / vlogic))
                 * V(monitor) * (1 + tanh((V(dvdd, vssa) - vdetect) / vlogic));
        gate = enable * V(regulated);

        // let go after a delay, then a first-order settle
        I(delay) <+ ddt(V(delay)) - (1.5 * enable - V(delay)) * ln(3.0) / trelease
                    + (1 - enable) * V(delay) / tfall;
        let_go = enable * 0.5 * (1 + tanh((V(delay) - 1) / 0.02));
        I(settle) <+ ddt(V(settle)) - let_go * (1 - V(settle)) / tsettle
                     + (1 - enable) * V(settle) / tfall;

        // vok once the timer has run out of dropout and vref is inside its band
        I(okay) <+ ddt(V(okay)) - (1.5 * gate - V(okay)) * ln(3.0) / tvok
                   + (1 - gate) * V(okay) / tfall;
        settled = 0.5 * (1 + tanh(((V(settle) - 1) * target + vband) / (0.1 * vband)));
        V(vok, vssa) <+ V(dvdd, vssa) * gate * settled * 0.5 * (1 + tanh((V(okay) - 1) / 0.02));

        // supply rejection as rc sections on the supply's departure from its own level (held
        // below 0.1 Hz), with the floors at that level and this temperature
        I(hold) <+ ddt(V(hold)) - `M_TWO_PI * 0.1 * (V(vdda, vssa) - V(hold));
        vdev = V(vdda, vssa) - V(hold);
        floorpre = apre * exp(prev * (V(hold) - vnom) + pret1 * dtemp + pret2 * dtemp * dtemp);
        floorcore = acore * exp(corev * (V(hold) - vnom) + coret1 * dtemp + coret2 * dtemp * dtemp);
        I(pre) <+ ddt(V(pre)) - `M_TWO_PI * fpre * (vdev - V(pre));
        I(filter) <+ ddt(V(filter)) - `M_TWO_PI * ffilter
                     * (vdev - (1 - floorpre) * V(pre) - V(filter));
        I(core) <+ ddt(V(core)) - `M_TWO_PI * fcore * (V(filter) - V(core));
        I(roll) <+ ddt(V(roll)) - `M_TWO_PI * froll * (V(filter) - (1 - floorcore) * V(core) - V(roll));
        ripple = V(roll);

        // static supply law, zero at vnom; each hinge is zero above its knot, a parabola for
        // kneew below it and a straight line further down, so it leaves no slope above its knot
        knee = kk0 * (pow(min(max(vk0 - V(vdda, vssa), 0), kneew), 2) / (2 * kneew) + max(vk0 - V(vdda, vssa) - kneew, 0))
               + kk1 * (pow(min(max(vk1 - V(vdda, vssa), 0), kneew), 2) / (2 * kneew) + max(vk1 - V(vdda, vssa) - kneew, 0))
               + kk2 * (pow(min(max(vk2 - V(vdda, vssa), 0), kneew), 2) / (2 * kneew) + max(vk2 - V(vdda, vssa) - kneew, 0))
               + kk3 * (pow(min(max(vk3 - V(vdda, vssa), 0), kneew), 2) / (2 * kneew) + max(vk3 - V(vdda, vssa) - kneew, 0))
               + kk4 * (pow(min(max(vk4 - V(vdda, vssa), 0), kneew), 2) / (2 * kneew) + max(vk4 - V(vdda, vssa) - kneew, 0))
               + kk5 * (pow(min(max(vk5 - V(vdda, vssa), 0), kneew), 2) / (2 * kneew) + max(vk5 - V(vdda, vssa) - kneew, 0))
               + kk6 * (pow(min(max(vk6 - V(vdda, vssa), 0), kneew), 2) / (2 * kneew) + max(vk6 - V(vdda, vssa) - kneew, 0))
               + kk7 * (pow(min(max(vk7 - V(vdda, vssa), 0), kneew), 2) / (2 * kneew) + max(vk7 - V(vdda, vssa) - kneew, 0));
        kneenom = kk0 * (pow(min(max(vk0 - vnom, 0), kneew), 2) / (2 * kneew) + max(vk0 - vnom - kneew, 0))
                  + kk1 * (pow(min(max(vk1 - vnom, 0), kneew), 2) / (2 * kneew) + max(vk1 - vnom - kneew, 0))
                  + kk2 * (pow(min(max(vk2 - vnom, 0), kneew), 2) / (2 * kneew) + max(vk2 - vnom - kneew, 0))
                  + kk3 * (pow(min(max(vk3 - vnom, 0), kneew), 2) / (2 * kneew) + max(vk3 - vnom - kneew, 0))
                  + kk4 * (pow(min(max(vk4 - vnom, 0), kneew), 2) / (2 * kneew) + max(vk4 - vnom - kneew, 0))
                  + kk5 * (pow(min(max(vk5 - vnom, 0), kneew), 2) / (2 * kneew) + max(vk5 - vnom - kneew, 0))
                  + kk6 * (pow(min(max(vk6 - vnom, 0), kneew), 2) / (2 * kneew) + max(vk6 - vnom - kneew, 0))
                  + kk7 * (pow(min(max(vk7 - vnom, 0), kneew), 2) / (2 * kneew) + max(vk7 - vnom - kneew, 0));
        // the line terms ride on the held supply, so the rejection sections alone carry its ripple
        shift = line1 * (V(hold) - vnom) + line2 * (V(hold) - vnom) * (V(hold) - vnom) + knee - kneenom;

        // output behind the divider's resistance
        I(vref, vssa) <+ (V(vref, vssa) - V(settle) * (target + shift + (kdiv0 + kdiv1 * dtemp) * ripple)) / rout;
    end
endmodule
