`include "disciplines.vams"
`include "constants.vams"

module datrix_va(vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref, pd);
    inout vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref, pd;
    electrical vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref, pd;
    electrical rfg_p, rfg_n, drain, load_p, load_n;

    // input ports, per side
    parameter real rin_rf = 50 from (0:inf);
    parameter real cin_rf = 0 from [0:inf);
    parameter real kin_rf = 1 from (0:inf);
    parameter real rin_lo = 50 from (0:inf);
    parameter real cin_lo = 0 from [0:inf);
    parameter real kin_lo = 1 from (0:inf);

    // transconductor and RF drains
    parameter real gm = 12m from (0:inf);
    parameter real vlin = 0.2 from (0:inf);
    parameter real fpole = 20G from (0:inf);

    // quad: switching width and sharpness, and the load shunt while it crosses
    parameter real vsw = 0.25 from (0:inf);
    parameter real sharp = 4 from (1:inf);
    parameter real gcross = 0 from [0:inf);

    // load, per side
    parameter real rload = 560 from (0:inf);
    parameter real cload = 0 from [0:inf);

    // IF followers
    parameter real av = 0.8 from (0:inf);
    parameter real rout = 60 from (0:inf);
    parameter real vocm = 0.45;
    parameter real vos = 0;

    // supply and reference
    parameter real idd = 6.3m from [0:inf);
    parameter real riref = 5k from (0:inf);
    // with pd high the reference path is open: a reference fed from vdd rises to its compliance
    parameter real riref_off = 1G from (0:inf);

    // power-down threshold width; 0.4 V or more from vdd/2, pd sets the bias exactly on or off
    parameter real vpd_width = 20m from (0:inf);

    // the RF drain current is carried as a voltage across 1 kohm, so that
    // its node sits near volts and the simulator's absolute tolerances stay small
    localparam real rscale = 1k;

    real vgate, irf, lo_gate, sw, iquad, on;

    analog begin
        // bias on while pd is low, smoothly off above vdd/2
        on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / vpd_width));

        I(rf_p, vss) <+ V(rf_p, vss) / rin_rf + cin_rf * ddt(V(rf_p, vss));
        I(rf_n, vss) <+ V(rf_n, vss) / rin_rf + cin_rf * ddt(V(rf_n, vss));
        I(lo_p, vss) <+ V(lo_p, vss) / rin_lo + cin_lo * ddt(V(lo_p, vss));
        I(lo_n, vss) <+ V(lo_n, vss) / rin_lo + cin_lo * ddt(V(lo_n, vss));

        // transconductor gates and compressive transconductance
        V(rfg_p, vss) <+ kin_rf * V(rf_p, vss);
        V(rfg_n, vss) <+ kin_rf * V(rf_n, vss);
        vgate = V(rfg_p, rfg_n);
        irf = on * gm * vlin * tanh(vgate / vlin);

        // roll-off of the RF current at the drain capacitance
        I(drain, vss) <+ V(drain, vss) / rscale - irf;
        I(drain, vss) <+ ddt(V(drain, vss)) / (2 * `M_PI * fpole * rscale);

        // smooth square-wave switching by the LO difference at the quad gates
        lo_gate = kin_lo * V(lo_p, lo_n) / vsw;
        sw = lo_gate / pow(1 + pow(abs(lo_gate), sharp), 1 / sharp);
        iquad = sw * V(drain, vss) / rscale;

        // load, shunted differentially while both devices of a quad pair conduct
        I(load_p, vss) <+ V(load_p, vss) / rload + cload * ddt(V(load_p, vss)) + iquad / 2;
        I(load_n, vss) <+ V(load_n, vss) / rload + cload * ddt(V(load_n, vss)) - iquad / 2;
        I(load_p, load_n) <+ gcross * (1 - sw * sw) * V(load_p, load_n) / 2;

        // followers, offset referred to their inputs
        I(if_p, vss) <+ (V(if_p, vss) - on * (vocm + av * (V(load_p, vss) + vos / 2))) / rout;
        I(if_n, vss) <+ (V(if_n, vss) - on * (vocm + av * (V(load_n, vss) - vos / 2))) / rout;

        I(vdd, vss) <+ on * idd;
        I(iref, vss) <+ V(iref, vss) * (on / riref + (1 - on) / riref_off);
    end
endmodule
