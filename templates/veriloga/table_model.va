// forge-inversion table model {{MODULE}}
// made by forge::veriloga::generate from the device table {{SOURCE}}
// (model {{MODEL}}, W {{W_UM}} um, L {{L_UM}} um, corner {{CORNER}}, {{TEMP_C}} C,
// deck hash {{DECK_HASH}}). Edit the template templates/veriloga/table_model.va,
// not this file.
//
// THE FORM (one module a table; terminals d g s b; every number below the
// parameters comes from that table):
// - Polarity. TYPE = +1 (nfet) or -1 (pfet). The model works in n-type sign:
//   vgs = TYPE*V(g,s), vds = TYPE*V(d,s), vsb = TYPE*V(s,b); currents and
//   charges go back to real sign by TYPE. The coefficients were made from the
//   table turned to n-type sign (pfet axes negated and reversed).
// - Drain/source swap. The table holds vds >= 0 only. For TYPE*V(d,s) < 0 the
//   lower terminal is the source: the model evaluates the table at
//   (V(g)-V(d), V(s)-V(d), V(d)-V(b)) (n-type sign), reverses the current and
//   exchanges the drain and source charges. Current and charges are
//   continuous at vds = 0 (the channel current is zero there and the table's
//   drain and source charges were averaged on the vds = 0 plane).
// - Current. The channel current is ich = (id - is)/2 of the table (the
//   part that reverses with the terminals). The rest, (id + is)/2, is
//   junction leakage and bulk current; it is left out (in the eight dfxtp_1
//   tables at tt 25 C it is at most 1.1e-8 A, nfet at vds 1.8 V, against
//   1.2e-4 A drain current there, and 4.1e-11 A for pfet_01v8_hvt). The model
//   stores LNH = ln(ich / (1 - exp(-vds/UT))), UT = kT/q at the table's
//   temperature: finite at vds = 0 (the limit is ln(UT * d ich/d vds)), close
//   to linear in vgs in weak inversion. At vds = 0 the stored value is the
//   quadratic extrapolation of LNH from the first three vds > 0 nodes.
//   I(d,s) = TYPE * exp(LNH) * (1 - exp(-vds/UT)).
// - Charges. Terminal charges qg, qd, qs of the table (integrated from the
//   small-signal capacitance matrix; they include overlap and the gate-edge
//   junction sidewall); qb = -(qg + qd + qs) by contributing every charge
//   against b: charge conserving. Junction charge of the diffusions as its
//   own term: ad*qa(V(d,b)) + max(pd - W, 0)*qp(V(d,b)) on the drain, the same
//   with as, ps and V(s,b) on the source (qa per um2, qp per um of perimeter
//   beyond the gate edge, real sign; ad, as in m2 and pd, ps in m as in
//   BSIM4: ngspice hands OSDI instance parameters over unscaled by
//   .option scale, so the netlist rewrite writes them in SI).
// - Interpolation. Each of LNH, qg, qd, qs is a C2 tensor-product cubic
//   B-spline (order 4, not-a-knot ends) over (vgs, vds, vsb) that passes
//   through every table value; qa and qp are 1-D cubic B-splines over V(d,b).
//   Coefficients from forgenum::grid coeffs (the project's extension). The
//   two-level case in Column returns, for knot-span indices (i, j) of vgs and
//   vds, the whole vsb column of coefficients of all four quantities
//   through output arguments; the model calls it once inside a 4 x 4 loop
//   over the spans' non-zero basis functions (OpenVAF has no $table_model
//   and no array parameters; one call site keeps the compile short).
// - Outside the grid: the first-order Taylor expansion from the nearest
//   point of the grid box (the rule of forgenum::grid eval): below the
//   grid's vgs the weak-inversion slope of LNH continues. Forward body bias
//   is bounded: vsb < 0 enters as -VSB_BOUND * (1 - exp(vsb/VSB_BOUND)).
// - Checks: an instance w or l more than 0.1% off the table's is out of the
//   parameter range (ngspice stops at setup); a run at another temperature
//   than the table's stops with $fatal.
// - Not modelled: junction DC current (forward-biased junctions), gate
//   current, and the drain/source series resistance of the kit's device
//   between the junction and the terminal (the junction charge sits at the
//   terminal here; the table's terminal charges include that resistance's
//   effect at each bias point).
// - OpenVAF note: the knot-span searches are unrolled if-chains; with a loop
//   whose body compares a voltage-dependent value, this OpenVAF build dropped
//   the derivatives of everything computed from the loop's result (measured:
//   gm = 0 in ngspice's small-signal run).
`include "constants.vams"
`include "disciplines.vams"

`define TYPE {{TYPE}}
`define UT {{UT}}
`define TEMP_K {{TEMP_K}}
`define W_UM {{W_UM}}
`define VSB_BOUND {{VSB_BOUND}}

module {{MODULE}}(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;
    (*type="instance", desc="gate width in m: the table's"*)
    parameter real w = {{W_M}} from [{{W_LO}}:{{W_HI}}];
    (*type="instance", desc="gate length in m: the table's"*)
    parameter real l = {{L_M}} from [{{L_LO}}:{{L_HI}}];
    (*type="instance", desc="drain diffusion area in m2"*)
    parameter real ad = 0 from [0:inf);
    (*type="instance", desc="source diffusion area in m2"*)
    parameter real as = 0 from [0:inf);
    (*type="instance", desc="drain diffusion perimeter in m"*)
    parameter real pd = 0 from [0:inf);
    (*type="instance", desc="source diffusion perimeter in m"*)
    parameter real ps = 0 from [0:inf);

    // knots of the vgs (x), vds (y), vsb (z) and junction (j) axes
    analog function real KnotX;
        input i; integer i;
        begin
            case (i)
{{KNOTS_X}}
                default: KnotX = 0;
            endcase
        end
    endfunction

    analog function real KnotY;
        input i; integer i;
        begin
            case (i)
{{KNOTS_Y}}
                default: KnotY = 0;
            endcase
        end
    endfunction

    analog function real KnotZ;
        input i; integer i;
        begin
            case (i)
{{KNOTS_Z}}
                default: KnotZ = 0;
            endcase
        end
    endfunction

    analog function real KnotJ;
        input i; integer i;
        begin
            case (i)
{{KNOTS_J}}
                default: KnotJ = 0;
            endcase
        end
    endfunction

    // The four non-zero cubic B-splines and their derivatives at u in the
    // knot span [t2, t3) of knots t0..t5 (= t[mu-2] .. t[mu+3]).
    analog function integer Basis;
        input u, t0, t1, t2, t3, t4, t5;
        real u, t0, t1, t2, t3, t4, t5;
        output n0, n1, n2, n3, e0, e1, e2, e3;
        real n0, n1, n2, n3, e0, e1, e2, e3;
        real l1, l2, l3, r1, r2, r3, a0, a1, b0, b1, b2, tmp, sv;
        begin
            l1 = u - t2; l2 = u - t1; l3 = u - t0;
            r1 = t3 - u; r2 = t4 - u; r3 = t5 - u;
            tmp = 1.0 / (r1 + l1);
            a0 = r1 * tmp; a1 = l1 * tmp;
            tmp = a0 / (r1 + l2); b0 = r1 * tmp; sv = l2 * tmp;
            tmp = a1 / (r2 + l1); b1 = sv + r2 * tmp; b2 = l1 * tmp;
            tmp = b0 / (r1 + l3); n0 = r1 * tmp; sv = l3 * tmp;
            tmp = b1 / (r2 + l2); n1 = sv + r2 * tmp; sv = l2 * tmp;
            tmp = b2 / (r3 + l1); n2 = sv + r3 * tmp; n3 = l1 * tmp;
            e0 = -3.0 * b0 / (t3 - t0);
            e1 = 3.0 * b0 / (t3 - t0) - 3.0 * b1 / (t4 - t1);
            e2 = 3.0 * b1 / (t4 - t1) - 3.0 * b2 / (t5 - t2);
            e3 = 3.0 * b2 / (t5 - t2);
            Basis = 0;
        end
    endfunction

    // Coefficients of LNH (h), qg (g), qd (d), qs (s) at vgs index i and vds
    // index j: the whole vsb column of each.
    analog function integer Column;
        input i, j; integer i, j;
        output {{COL_ARGS}};
        real {{COL_ARGS}};
        begin
            Column = 0;
            case (i)
{{COLUMNS}}
                default: begin {{COL_ZERO}} end
            endcase
        end
    endfunction

    // Coefficients of the junction charges qa (a) and qp (p) at index i.
    analog function integer Junction;
        input i; integer i;
        output a, p; real a, p;
        begin
            Junction = 0;
            case (i)
{{JCOEFFS}}
                default: begin a = 0; p = 0; end
            endcase
        end
    endfunction

    // Junction charges per um2 (qa) and per um (qp) at v = V(x,b), real sign.
    analog function integer JunctionCharge;
        input v; real v;
        output qa, qp; real qa, qp;
        integer mu, k, dummy;
        real u, dv, n0, n1, n2, n3, e0, e1, e2, e3, wk, ek, ca, cp;
        real a0, ax, p0, px;
        begin
            u = min(max(v, {{J_LO}}), {{J_HI}});
            dv = v - u;
{{SPAN_J}}
            dummy = Basis(u, KnotJ(mu - 2), KnotJ(mu - 1), KnotJ(mu), KnotJ(mu + 1),
                KnotJ(mu + 2), KnotJ(mu + 3), n0, n1, n2, n3, e0, e1, e2, e3);
            a0 = 0; ax = 0; p0 = 0; px = 0;
            for (k = 0; k < 4; k = k + 1) begin
                wk = (k == 0) ? n0 : ((k == 1) ? n1 : ((k == 2) ? n2 : n3));
                ek = (k == 0) ? e0 : ((k == 1) ? e1 : ((k == 2) ? e2 : e3));
                dummy = Junction(mu - 3 + k, ca, cp);
                a0 = a0 + wk * ca; ax = ax + ek * ca;
                p0 = p0 + wk * cp; px = px + ek * cp;
            end
            qa = a0 + dv * ax;
            qp = p0 + dv * px;
            JunctionCharge = 0;
        end
    endfunction

    real vdsn, vgs, vds, vsb, vsbe, ux, uy, uz, dx, dy, dz;
    real nx0, nx1, nx2, nx3, ex0, ex1, ex2, ex3;
    real ny0, ny1, ny2, ny3, ey0, ey1, ey2, ey3;
    real nz0, nz1, nz2, nz3, ez0, ez1, ez2, ez3;
    real wx, wdx, wy, wdy, cz, cdz;
    real {{COL_ARGS}};
    real {{Z_WEIGHTS}};
    real h0, hx, hy, hz, g0, gx, gy, gz, d0, dxq, dyq, dzq, s0, sx, sy, sz;
    real lnh, ids, qgn, qdn, qsn, qdr, qsr, qad, qpd, qas, qps, qjd, qjs;
    integer swap, mux, muy, muz, ia, ja, dummy;

    analog begin
        if (abs($temperature - `TEMP_K) > 0.01) begin
            $strobe("{{MODULE}}: simulation temperature %g K, but the table is for %g K", $temperature, `TEMP_K);
            $fatal(1, "{{MODULE}}: wrong temperature");
        end
        vdsn = `TYPE * V(d, s);
        if (vdsn >= 0) begin
            swap = 0;
            vgs = `TYPE * V(g, s);
            vds = vdsn;
            vsb = `TYPE * V(s, b);
        end else begin
            swap = 1;
            vgs = `TYPE * V(g, d);
            vds = -vdsn;
            vsb = `TYPE * V(d, b);
        end
        if (vsb >= 0)
            vsbe = vsb;
        else
            vsbe = -`VSB_BOUND * (1.0 - exp(vsb / `VSB_BOUND));
        ux = min(max(vgs, {{X_LO}}), {{X_HI}}); dx = vgs - ux;
        uy = min(max(vds, {{Y_LO}}), {{Y_HI}}); dy = vds - uy;
        uz = min(max(vsbe, {{Z_LO}}), {{Z_HI}}); dz = vsbe - uz;
        // knot spans, unrolled (see the OpenVAF note at the top)
{{SPAN_X}}
{{SPAN_Y}}
{{SPAN_Z}}
        dummy = Basis(ux, KnotX(mux - 2), KnotX(mux - 1), KnotX(mux), KnotX(mux + 1),
            KnotX(mux + 2), KnotX(mux + 3), nx0, nx1, nx2, nx3, ex0, ex1, ex2, ex3);
        dummy = Basis(uy, KnotY(muy - 2), KnotY(muy - 1), KnotY(muy), KnotY(muy + 1),
            KnotY(muy + 2), KnotY(muy + 3), ny0, ny1, ny2, ny3, ey0, ey1, ey2, ey3);
        dummy = Basis(uz, KnotZ(muz - 2), KnotZ(muz - 1), KnotZ(muz), KnotZ(muz + 1),
            KnotZ(muz + 2), KnotZ(muz + 3), nz0, nz1, nz2, nz3, ez0, ez1, ez2, ez3);
{{Z_WEIGHT_SET}}
        h0 = 0; hx = 0; hy = 0; hz = 0;
        g0 = 0; gx = 0; gy = 0; gz = 0;
        d0 = 0; dxq = 0; dyq = 0; dzq = 0;
        s0 = 0; sx = 0; sy = 0; sz = 0;
        for (ia = 0; ia < 4; ia = ia + 1) begin
            wx = (ia == 0) ? nx0 : ((ia == 1) ? nx1 : ((ia == 2) ? nx2 : nx3));
            wdx = (ia == 0) ? ex0 : ((ia == 1) ? ex1 : ((ia == 2) ? ex2 : ex3));
            for (ja = 0; ja < 4; ja = ja + 1) begin
                wy = (ja == 0) ? ny0 : ((ja == 1) ? ny1 : ((ja == 2) ? ny2 : ny3));
                wdy = (ja == 0) ? ey0 : ((ja == 1) ? ey1 : ((ja == 2) ? ey2 : ey3));
                dummy = Column(mux - 3 + ia, muy - 3 + ja, {{COL_ARGS}});
{{Z_CONTRACT}}
            end
        end
        lnh = h0 + dx * hx + dy * hy + dz * hz;
        qgn = g0 + dx * gx + dy * gy + dz * gz;
        qdn = d0 + dx * dxq + dy * dyq + dz * dzq;
        qsn = s0 + dx * sx + dy * sy + dz * sz;
        ids = exp(lnh) * (1.0 - exp(-vds / `UT));
        if (swap == 0) begin
            qdr = qdn; qsr = qsn;
        end else begin
            ids = -ids;
            qdr = qsn; qsr = qdn;
        end
        dummy = JunctionCharge(V(d, b), qad, qpd);
        dummy = JunctionCharge(V(s, b), qas, qps);
        qjd = ad * 1e12 * qad + max(pd * 1e6 - `W_UM, 0.0) * qpd;
        qjs = as * 1e12 * qas + max(ps * 1e6 - `W_UM, 0.0) * qps;
        I(d, s) <+ `TYPE * ids;
        I(g, b) <+ ddt(`TYPE * qgn);
        I(d, b) <+ ddt(`TYPE * qdr + qjd);
        I(s, b) <+ ddt(`TYPE * qsr + qjs);
    end
endmodule
