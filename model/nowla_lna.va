// nowla_lna: behavioural model of the Nowla core's RF path (cells/nowla_core.spice), for
// OpenVAF and ngspice. Continuous-time only (no cross, timer, transition, idtmod, absdelay).
//
// Ports, as nowla_core's RF ports: g (gate side of the DC block, from Lg), s (source, to Ls),
// d (cascode drain, to Ld), rfout (follower output, AC coupled), vdd, vss.
// Internal nodes: gi (gate of M1 behind Cin), fs (follower source, before Cout).
//
// Internal nodes: gx (behind Cin), gi (M1's gate behind rg), m (M1's drain, the cascode node),
// fs (follower source, before Cout).
//
// Equations (v = V(gi,s) - vgs0, the gate-source deviation from the calibrated bias):
//   M1:  I(m -> s) = id0 + gm*c(v) - gmb*(V(s,vss) - vs0) + gds1*(V(m,s) - (vm0 - vs0)),
//        c(x) = x + a2*x^2/2 + a3*x^3/3 for |x| <= vlin (so dI/dv = gm*(1 + a2*v + a3*v^2)),
//        continued by its tangent beyond, so that the cubic has no far roots
//   M2:  I(d -> m) = id0 + gm2*(V(vdd,m) - (vdd0 - vm0)) + gds2*(V(d,m) - (vd0 - vm0))
//   gate: Cin from g to gx, Rbias from gx to the bias voltage vg0, cg from gx to vss,
//         rg from gx to gi, Cgs from gi to s, Cgd from gi to m
//   s: cs to vss;  m: cm to vss;  d: rd and cd to vdd (rd holds RD and Ld's absence), cdm to m
//   follower: I(vdd -> fs) = gm4*c(V(d,fs) - vgs40), I(fs -> vss) = gfs*(V(fs,vss) - vfs0)
//             (M4 is M1's width at M1's current, so its normalised gm(u) is taken as M1's)
//             (gfs: M4's gmb and gds with M5's gds), Cgs4 from d to fs, cfs to vss,
//             Cout from fs to rfout. The follower's DC current is left out (deviations only).
// The DC levels (vg0, vgs0, vs0, vm0, vd0, vdd0, vgs40, vfs0) put the model's operating point
// where the transistors' is; the small-signal terms then act around it.
// Every parameter is set by the bench (benches/model/run_model.py) from simulations of the
// transistor core at the same corner and calibrated code; the defaults are tt-like values.
`include "disciplines.vams"

module nowla_lna(g, s, d, rfout, vdd, vss);
    inout g, s, d, rfout, vdd, vss;
    electrical g, s, d, rfout, vdd, vss;
    electrical gx, gi, m, fs;

    // input stage: M1 (with its gate network) and the cascode M2
    parameter real gm    = 40e-3   from (0:inf);   // M1's small-signal gm at 5.5 GHz (S)
    parameter real a2    = 0.0;                    // gm(v) = gm*(1 + a2*v + a3*v^2) (1/V)
    parameter real a3    = 0.0;                    // (1/V^2)
    parameter real vlin  = 0.1     from (0:inf);   // the cubic holds for |v| <= vlin; its tangent beyond (V)
    parameter real gmb   = 10e-3   from [0:inf);   // M1's body transconductance (S)
    parameter real gds1  = 3e-3    from [0:inf);   // M1's output conductance (S)
    parameter real gm2   = 50e-3   from (0:inf);   // M2's gm + gmb (S)
    parameter real gds2  = 3e-3    from [0:inf);   // M2's output conductance (S)
    parameter real id0   = 4.5e-3  from [0:inf);   // core DC current (A)
    parameter real vg0   = 0.6;                    // DC gate voltage V(gi,vss) (V)
    parameter real vgs0  = 0.6;                    // DC V(gi,s) (V)
    parameter real vs0   = 0.006;                  // DC V(s,vss) (V)
    parameter real vm0   = 0.6;                    // DC V(m,vss) (V)
    parameter real vd0   = 1.15;                   // DC V(d,vss) (V)
    parameter real vdd0  = 1.2;                    // the supply at which the DC levels hold (V)
    parameter real cin   = 2.2e-12 from (0:inf);   // DC block g-gx (F)
    parameter real rbias = 10e3    from (0:inf);   // gate bias resistor gx-vg0 (ohm)
    parameter real cg    = 30e-15  from [0:inf);   // gx to vss (F)
    parameter real rg    = 5.0     from (0:inf);   // gate resistance gx-gi (ohm)
    parameter real cgs   = 200e-15 from [0:inf);   // gi to s (F)
    parameter real cgd   = 50e-15  from [0:inf);   // gi to m (F)
    parameter real cs    = 100e-15 from [0:inf);   // s to vss (F)
    parameter real cm    = 300e-15 from [0:inf);   // m to vss (F)
    parameter real rd    = 200.0   from (0:inf);   // drain load to vdd (ohm)
    parameter real cd    = 200e-15 from [0:inf);   // drain to vdd (F)
    parameter real cdm   = 0.0     from [0:inf);   // d to m: M2's drain-source coupling (its fingers) (F)
    // follower M4/M5 with Cout
    parameter real gm4   = 40e-3   from [0:inf);   // M4 gm (S)
    parameter real vgs40 = 0.6;                    // DC V(d,fs) (V)
    parameter real vfs0  = 0.5;                    // DC V(fs,vss) (V)
    parameter real gfs   = 10e-3   from (0:inf);   // conductance at fs: gmb4 + gds4 + gds5 (S)
    parameter real cgs4  = 100e-15 from [0:inf);   // d to fs (F)
    parameter real cfs   = 300e-15 from [0:inf);   // fs to vss (F)
    parameter real cout  = 3e-12   from (0:inf);   // AC coupling fs-rfout (F)

    real v, u;

    // x + a2 x^2/2 + a3 x^3/3 for |x| <= vlin, continued by its tangent beyond: gm(x)/gm =
    // 1 + a2 x + a3 x^2 as fitted, without the cubic's far roots (other DC solutions)
    analog function real cubic;
        input x, c2, c3, xl;
        real x, c2, c3, xl, xc;
        begin
            xc = (x > xl) ? xl : ((x < -xl) ? -xl : x);
            cubic = xc + c2 * xc * xc / 2.0 + c3 * xc * xc * xc / 3.0
                    + (1.0 + c2 * xc + c3 * xc * xc) * (x - xc);
        end
    endfunction

    analog begin
        v = V(gi, s) - vgs0;
        I(m, s)    <+ id0 + gm * cubic(v, a2, a3, vlin)
                      - gmb * (V(s, vss) - vs0) + gds1 * (V(m, s) - (vm0 - vs0));
        I(d, m)    <+ id0 + gm2 * (V(vdd, m) - (vdd0 - vm0)) + gds2 * (V(d, m) - (vd0 - vm0));
        I(g, gx)   <+ cin * ddt(V(g, gx));
        I(gx, vss) <+ (V(gx, vss) - vg0) / rbias;
        I(gx, vss) <+ cg * ddt(V(gx, vss));
        I(gx, gi)  <+ V(gx, gi) / rg;
        I(gi, s)   <+ cgs * ddt(V(gi, s));
        I(gi, m)   <+ cgd * ddt(V(gi, m));
        I(s, vss)  <+ cs * ddt(V(s, vss));
        I(m, vss)  <+ cm * ddt(V(m, vss));
        I(d, vdd)  <+ V(d, vdd) / rd;
        I(d, vdd)  <+ cd * ddt(V(d, vdd));
        I(d, m)    <+ cdm * ddt(V(d, m));
        u = V(d, fs) - vgs40;
        I(vdd, fs) <+ gm4 * cubic(u, a2, a3, vlin);
        I(fs, vss) <+ gfs * (V(fs, vss) - vfs0);
        I(d, fs)   <+ cgs4 * ddt(V(d, fs));
        I(fs, vss) <+ cfs * ddt(V(fs, vss));
        I(fs, rfout) <+ cout * ddt(V(fs, rfout));
    end
endmodule
