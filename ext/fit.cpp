// fit.cpp: the charge-based (EKV / BSIM6 core) model of the seed "Design
// methodology for ultra low-power analog circuits using next generation BSIM6
// MOSFET compact model" (cited below as "the seed"), its Levenberg-Marquardt
// fit, and the seed's common-source example. Numerics only: no file I/O, no
// ngspice, no policy (which points to fit, which limits apply: lib/fit).
//
// Commands (all quantities of an n-type device; the Tcl layer flips pfet
// signs before calling):
//
//   forgenum::ekv ut TEMP_C            thermal voltage k T / q in V, T = TEMP_C + 273.15 K
//   forgenum::ekv qi V                 qi solving 2 qi + ln qi = V   (seed 2.1 eq. 1, V = up - u)
//   forgenum::ekv lnqi V               ln qi of the same (finite for any V)
//   forgenum::ekv idsat QS LCK         normalised saturation current (seed 2.4 eq. 15)
//   forgenum::ekv gms QS LCK           normalised source transconductance in qs (eq. 17)
//   forgenum::ekv gms_of_id ID LCK     gms in terms of id = IC (eq. 18)
//   forgenum::ekv gmsid ID LCK         gms/id in terms of id = IC (eq. 19)
//   forgenum::ekv id VGS VSB WL N ISPEC_SQ VT0 LCK UT
//                                      forward-saturation drain current in A:
//                                      Ispec_sq * WL * idsat(qs, LCK), qs from
//                                      eq. 1 with up - us = (VGS + VSB - VT0)/(N UT) - VSB/UT
//                                      (bulk-referred gate VGS + VSB, source VSB,
//                                      linear pinch-off voltage (VG - VT0)/N)
//   forgenum::ekv ic ID ISPEC_SQ WL    inversion coefficient ID / (ISPEC_SQ WL) (seed 2.2 eq. 9)
//   forgenum::ekv k1 THETA N           k1 of eq. 12b, written with (n-1)/n = 1/(1 + 2 sqrt(psip)/gammab)
//   forgenum::ekv k2 THETA PSIP N      k2 of eq. 12c in the same form: 1 + THETA PSIP (N-1)/N
//   forgenum::ekv solve_lck ID GMS     the LCK >= 0 for which eq. 18 gives GMS at ID
//   forgenum::ekv cs_w IC OMEGA ELL LCK     normalised width w of eq. 23 (gms from eq. 18)
//   forgenum::ekv cs_idb IC OMEGA ELL LCK   normalised bias current idb of eq. 24
//   forgenum::ekv cs_opt OMEGA ELL LCK      {icopt IC wopt W idbopt I gms G}: the IC
//                                           minimising idb (log scan of IC over the range
//                                           where gms > OMEGA ELL, then golden section)
//
//   forgenum::ekvfit -points ROWS -temp TEMP_C ?-gmid GROWS? ?-start PARAMS? ?-hold NAMES? ?-maxiter N?
//       ROWS: a list of {vgs vds vsb id wl ?weight?}, one a bias point in
//       forward saturation, id > 0 in A, wl = W/L of the device at that
//       point, weight > 0 (default 1). vds is carried but not used: the model
//       has no DIBL or channel-length term, so the caller fits points at one
//       vds. Residual of a point: weight (ln Id_model - ln id) (eqs. 1, 15;
//       relative errors).
//       GROWS: a list of {id wl gmutid ?weight?}: a measured Gm UT/ID
//       (gmutid > 0) at current id (A, > 0) of a device of W/L wl. Residual:
//       weight (ln(gms/id(IC, lambda_ck) / n) - ln gmutid), gms/id of eq. 19
//       at IC = id / (Ispec_sq wl) (seed 2.2 eq. 9; Gm = Gms / n, eq. 6).
//       These rows hold no VT0: at least one ROWS point is needed.
//       Fits n, Ispec_sq (A), VT0 (V) and lambda_ck by Levenberg-Marquardt on
//       the residuals of both kinds.
//       Initial guess: PARAMS (-start, a dict with n ispec_sq vt0 lambda_ck,
//       projected into the bounds) or, without it, derived from the ROWS
//       alone (no random seed): n from the steepest d ln id/d vgs between
//       neighbouring points of one (vds, vsb, wl) series, clamped to 1..5;
//       then VT0 from a 401-step scan of the vgs range and lambda_ck from
//       {0 0.05 0.1 0.2 0.5 1 2}, with ln Ispec_sq in closed form (weighted
//       mean residual) at each pair; the pair of least ROWS cost starts LM.
//       NAMES (-hold, needs -start): parameters among n ispec_sq vt0
//       lambda_ck kept at their start value; the others are fitted (at
//       least as many rows as free parameters).
//       Bounds by projection: 1 <= n <= 10, 0 <= lambda_ck <= 1000.
//       Converged when an accepted step changes no parameter by more than
//       1e-10 relative (1e-10 absolute for VT0 and lambda_ck), or lowers the
//       cost by less than 1e-15 of it, or the cost is below 1e-30, or no step
//       is accepted with damping up to 1e16 while the undamped Gauss-Newton
//       step predicts a decrease below 1e-12 of the cost or below what the
//       rounding of the residuals resolves, 1e-13 sum |r_i| w_i (1 +
//       |ln data_i| + |ln Ispec_sq|) (parameters held on a bound left out).
//       Returns a dict: n ispec_sq vt0 lambda_ck iterations converged(1)
//       cost (half the sum of squared weighted residuals) rms_ln (of the
//       unweighted ROWS residuals) max_abs_rel rel {model/data - 1 per ROWS
//       point} gmid_rel {model/data - 1 per GROWS row} initial {n ispec_sq
//       vt0 lambda_ck}.
//       No convergence within -maxiter (default 200) iterations is an error
//       {FORGE NUM NOCONVERGE} naming the iterations and the cost reached.
//
// Errors return TCL_ERROR with -errorcode {FORGE NUM KIND}: ARGS (argument
// count), SUBCOMMAND, OPTION, VALUE (an element that is not a finite number or
// is out of its domain; the message names its index), DOMAIN (no solution,
// e.g. gms above what eq. 18 reaches), NOCONVERGE, INTERNAL.
//
// k2 and lambda_c: the seed writes lambda_ck = lambda_c / k2 (eq. 16) with
// k2 = 1 + theta psip / (1 + (2/gammab) sqrt(psip)) (eq. 12c), theta =
// Qspec / (eps_Si E0). Only lambda_ck and Ispec_sq enter eq. 15; k2 scales
// the low-field mobility and so lambda_c and Ispec_sq together, and cannot be
// told apart from Id data. `ekv k2` evaluates eq. 12c for a theta and psip given.
#include "forgenum.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace forgenum;

const double BOLTZMANN = 1.380649e-23;     // J/K (SI 2019, exact)
const double CHARGE = 1.602176634e-19;     // C (SI 2019, exact)
const double KELVIN0 = 273.15;

// ---------------------------------------------------------------- Tcl helpers

double GetPositive(Tcl_Obj *obj, const std::string &what)
{
    double v = GetFinite(obj, what);
    if (!(v > 0.0)) {
        throw NumError("VALUE", what + " must be greater than 0: \"" +
                                    std::string(Tcl_GetString(obj)) + "\"");
    }
    return v;
}

double GetNonNegative(Tcl_Obj *obj, const std::string &what)
{
    double v = GetFinite(obj, what);
    if (v < 0.0) {
        throw NumError("VALUE", what + " must not be negative: \"" +
                                    std::string(Tcl_GetString(obj)) + "\"");
    }
    return v;
}

Tcl_Obj *Dbl(double v) { return Tcl_NewDoubleObj(v); }

// ---------------------------------------------------------------- the model

double ThermalVoltage(double tempC)
{
    double t = tempC + KELVIN0;
    if (!(t > 0.0)) {
        throw NumError("VALUE", "temperature " + std::to_string(tempC) +
                                    " C is at or below 0 K");
    }
    return BOLTZMANN * t / CHARGE;
}

// x = ln qi with 2 e^x + x = v. f(x) = 2 e^x + x - v is increasing and
// convex, so Newton from a point at or right of the root converges
// monotonically: the root is below v, and below ln(v/2) when v > 2.
double LnQi(double v)
{
    if (!std::isfinite(v)) throw NumError("VALUE", "charge relation argument is not finite");
    if (v < -700.0) {
        // 2 qi is below 1e-304 next to ln qi: x = v - 2 e^x, e^x < 1e-304.
        return v - 2.0 * std::exp(v);
    }
    double x = (v <= 2.0) ? v : std::log(v / 2.0);
    for (int it = 0; it < 200; ++it) {
        double e = std::exp(x);
        double f = 2.0 * e + x - v;
        double step = f / (2.0 * e + 1.0);
        x -= step;
        if (std::fabs(step) <= 1e-15 * std::max(1.0, std::fabs(x))) return x;
    }
    throw NumError("INTERNAL", "charge relation: Newton did not settle for argument " +
                                   std::to_string(v));
}

struct SatPoint {
    double lnid;     // ln idsat
    double dlnid_dv; // d ln idsat / d (up - us)
    double dlnid_dl; // d ln idsat / d lck
    double q;        // qs
};

// ln idsat of eq. 15 and its derivatives, from x = ln qs (works for qs that
// underflow a double).
SatPoint Sat(double x, double l)
{
    SatPoint s;
    double q = std::exp(x);
    double a = 1.0 + 2.0 * q;
    double S = std::sqrt(4.0 * (1.0 + l) + l * l * a * a);
    double D = 2.0 + l + S;
    s.q = q;
    s.lnid = std::log(4.0) + x + std::log1p(q) - std::log(D);
    s.dlnid_dv = 1.0 / (1.0 + q) - 2.0 * l * l * q / (S * D);
    s.dlnid_dl = -(1.0 + (2.0 + l * a * a) / S) / D;
    return s;
}

double IdSat(double qs, double l)
{
    double a = 1.0 + 2.0 * qs;
    return 4.0 * (qs + qs * qs) / (2.0 + l + std::sqrt(4.0 * (1.0 + l) + l * l * a * a));
}

double GmsOfQs(double qs, double l)
{
    double a = 1.0 + 2.0 * qs;
    return 2.0 * qs / std::sqrt(4.0 * (1.0 + l) + l * l * a * a);
}

// eq. 18 written without the cancellation of sqrt(1 + small) - 1:
// sqrt(A2) - 1 = (A2 - 1)/(sqrt(A2) + 1), A2 - 1 = id (id l^2 + 2 l + 4).
double GmsIdRatio(double id, double l)
{
    double num = id * l * l + 2.0 * l + 4.0;
    double root = std::sqrt(id * id * l * l + 2.0 * id * l + 4.0 * id + 1.0);
    return num / ((root + 1.0) * (id * l * l + l + 2.0));
}

double GmsOfId(double id, double l) { return id * GmsIdRatio(id, l); }

// Up - us of a bias point.
double Drive(double vgs, double vsb, double n, double vt0, double ut)
{
    return (vgs + vsb - vt0) / (n * ut) - vsb / ut;
}

double SolveLck(double id, double gms)
{
    double g0 = GmsOfId(id, 0.0);
    if (!(gms > 0.0) || gms > g0) {
        throw NumError("DOMAIN", "solve_lck: gms " + std::to_string(gms) +
                                     " is outside (0, " + std::to_string(g0) +
                                     "], the range eq. 18 covers at id " + std::to_string(id));
    }
    double lo = 0.0, hi = 1.0;
    while (GmsOfId(id, hi) > gms) {
        hi *= 2.0;
        if (hi > 1e12) throw NumError("DOMAIN", "solve_lck: no lambda_ck below 1e12 reaches gms");
    }
    for (int it = 0; it < 200 && hi - lo > 1e-15 * std::max(1.0, hi); ++it) {
        double m = 0.5 * (lo + hi);
        if (GmsOfId(id, m) > gms) lo = m; else hi = m;
    }
    return 0.5 * (lo + hi);
}

// The seed's section 3 (eqs. 23, 24): +inf where gms <= Omega ell (no width
// reaches the gain).
double CsW(double ic, double omega, double ell, double l)
{
    double g = GmsOfId(ic, l);
    if (g <= omega * ell) return std::numeric_limits<double>::infinity();
    return omega / (g - omega * ell) * ell;
}

double CsIdb(double ic, double omega, double ell, double l)
{
    double g = GmsOfId(ic, l);
    if (g <= omega * ell) return std::numeric_limits<double>::infinity();
    return omega / (g - omega * ell) * ic;
}

struct CsOpt { double ic, w, idb, gms; };

CsOpt CsOptimum(double omega, double ell, double l)
{
    double target = omega * ell;
    double gmax = (l > 0.0) ? 1.0 / l : std::numeric_limits<double>::infinity();
    if (!(gmax > target)) {
        throw NumError("DOMAIN", "cs_opt: gms never exceeds Omega ell = " +
                                     std::to_string(target) + " (its limit 1/lambda_ck is " +
                                     std::to_string(gmax) + ")");
    }
    // lowest IC where gms > target (gms rises with IC)
    double lo = 1e-12, hi = 1.0;
    while (GmsOfId(hi, l) <= target) {
        hi *= 2.0;
        if (hi > 1e15) throw NumError("DOMAIN", "cs_opt: gms stays below Omega ell up to IC 1e15");
    }
    for (int it = 0; it < 300; ++it) {
        double m = std::sqrt(lo * hi);
        if (GmsOfId(m, l) > target) hi = m; else lo = m;
    }
    double a = std::log(hi) + 1e-9, b = std::log(1e9);
    const int N = 4000;
    int best = 0;
    double bestv = std::numeric_limits<double>::infinity();
    for (int k = 0; k <= N; ++k) {
        double x = a + (b - a) * k / N;
        double v = CsIdb(std::exp(x), omega, ell, l);
        if (v < bestv) { bestv = v; best = k; }
    }
    if (best == 0 || best == N) {
        throw NumError("DOMAIN", "cs_opt: idb has no interior minimum in IC " +
                                     std::to_string(std::exp(a)) + "..1e9");
    }
    double x0 = a + (b - a) * (best - 1) / N, x1 = a + (b - a) * (best + 1) / N;
    const double gr = 0.5 * (std::sqrt(5.0) - 1.0);
    double c = x1 - gr * (x1 - x0), d = x0 + gr * (x1 - x0);
    for (int it = 0; it < 200 && x1 - x0 > 1e-13; ++it) {
        if (CsIdb(std::exp(c), omega, ell, l) < CsIdb(std::exp(d), omega, ell, l)) {
            x1 = d;
        } else {
            x0 = c;
        }
        c = x1 - gr * (x1 - x0);
        d = x0 + gr * (x1 - x0);
    }
    CsOpt o;
    o.ic = std::exp(0.5 * (x0 + x1));
    o.w = CsW(o.ic, omega, ell, l);
    o.idb = CsIdb(o.ic, omega, ell, l);
    o.gms = GmsOfId(o.ic, l);
    return o;
}

// ---------------------------------------------------------------- the fit

struct Point { double vgs, vds, vsb, id, wl, w; };

// a measured Gm UT/ID (g) at current id of a device of W/L wl, weight w
struct GmPoint { double id, wl, g, w; };

struct Data {
    std::vector<Point> pts;
    std::vector<GmPoint> gms;
};

struct Params {
    double n, lnis, vt0, l;
};

const double N_MIN = 1.0, N_MAX = 10.0, L_MIN = 0.0, L_MAX = 1000.0;

void Project(Params &p)
{
    p.n = std::min(N_MAX, std::max(N_MIN, p.n));
    p.l = std::min(L_MAX, std::max(L_MIN, p.l));
}

// ln of eq. 19 and its derivatives in id and lck (written from GmsIdRatio:
// g = num / ((root + 1) den), num = i l^2 + 2 l + 4, den = i l^2 + l + 2,
// root = sqrt(i^2 l^2 + 2 i l + 4 i + 1), d root/d i = den / root,
// d root/d l = i (i l + 1) / root).
struct GmsIdPoint { double ln, dln_di, dln_dl; };

GmsIdPoint LnGmsId(double i, double l)
{
    double num = i * l * l + 2.0 * l + 4.0;
    double den = i * l * l + l + 2.0;
    double root = std::sqrt(i * i * l * l + 2.0 * i * l + 4.0 * i + 1.0);
    GmsIdPoint g;
    g.ln = std::log(num) - std::log(root + 1.0) - std::log(den);
    g.dln_di = l * l / num - (den / root) / (root + 1.0) - l * l / den;
    g.dln_dl = (2.0 * i * l + 2.0) / num - (i * (i * l + 1.0) / root) / (root + 1.0) -
               (2.0 * i * l + 1.0) / den;
    return g;
}

// Residuals (weighted): first the ROWS points, w (ln model - ln data), then
// the GROWS rows, w (ln(gms/id / n) - ln g); optionally the Jacobian.
void Residuals(const Data &d, const Params &p, double ut, Eigen::VectorXd &r,
               Eigen::MatrixXd *J)
{
    const int m = (int)d.pts.size();
    const int mg = (int)d.gms.size();
    r.resize(m + mg);
    if (J) J->resize(m + mg, 4);
    for (int i = 0; i < m; ++i) {
        const Point &pt = d.pts[i];
        double v = Drive(pt.vgs, pt.vsb, p.n, p.vt0, ut);
        SatPoint s = Sat(LnQi(v), p.l);
        r(i) = pt.w * (p.lnis + std::log(pt.wl) + s.lnid - std::log(pt.id));
        if (J) {
            (*J)(i, 0) = pt.w * s.dlnid_dv * (-(pt.vgs + pt.vsb - p.vt0) / (p.n * p.n * ut));
            (*J)(i, 1) = pt.w;
            (*J)(i, 2) = pt.w * s.dlnid_dv * (-1.0 / (p.n * ut));
            (*J)(i, 3) = pt.w * s.dlnid_dl;
        }
    }
    for (int k = 0; k < mg; ++k) {
        const GmPoint &g = d.gms[k];
        double ic = std::exp(std::log(g.id) - p.lnis - std::log(g.wl));
        GmsIdPoint q = LnGmsId(ic, p.l);
        r(m + k) = g.w * (q.ln - std::log(p.n) - std::log(g.g));
        if (J) {
            (*J)(m + k, 0) = -g.w / p.n;
            (*J)(m + k, 1) = -g.w * ic * q.dln_di;
            (*J)(m + k, 2) = 0.0;
            (*J)(m + k, 3) = g.w * q.dln_dl;
        }
    }
}

double Cost(const Eigen::VectorXd &r) { return 0.5 * r.squaredNorm(); }

// Take the fixed parameters out of a Levenberg-Marquardt system: their rows
// and columns become the identity, their right-hand side zero (no step).
void HoldFixed(Eigen::Matrix4d &M, Eigen::Vector4d &rhs, const bool fixed[4])
{
    for (int j = 0; j < 4; ++j) {
        if (!fixed[j]) continue;
        M.row(j).setZero();
        M.col(j).setZero();
        M(j, j) = 1.0;
        rhs(j) = 0.0;
    }
}

// What the cost resolves: each residual is a difference of logarithms of
// size up to |ln data| + |ln Ispec_sq| (+1), rounded to about 1e-13 of it
// (a few hundred ulps for the charge relation's Newton solve and eq. 15), so
// the cost changes by about sum |r_i| times that when nothing moves.
double RoundingFloor(const Data &d, const Params &p, const Eigen::VectorXd &r)
{
    double f = 0.0;
    const int m = (int)d.pts.size();
    for (int i = 0; i < m; ++i) {
        f += std::fabs(r(i)) * d.pts[i].w * (1.0 + std::fabs(std::log(d.pts[i].id)) + std::fabs(p.lnis));
    }
    for (int k = 0; k < (int)d.gms.size(); ++k) {
        f += std::fabs(r(m + k)) * d.gms[k].w * (1.0 + std::fabs(std::log(d.gms[k].g)) + std::fabs(p.lnis));
    }
    return 1e-13 * f;
}

// The data-derived start (see the header): ROWS only, weighted.
Params InitialGuess(const std::vector<Point> &pts, double ut)
{
    // n: steepest ln id slope between neighbours of one (vds, vsb, wl) series
    std::map<std::vector<double>, std::vector<std::pair<double, double>>> series;
    double vmin = pts[0].vgs, vmax = pts[0].vgs;
    for (const Point &p : pts) {
        series[{p.vds, p.vsb, p.wl}].push_back({p.vgs, std::log(p.id)});
        vmin = std::min(vmin, p.vgs);
        vmax = std::max(vmax, p.vgs);
    }
    double smax = 0.0;
    for (auto &kv : series) {
        auto &s = kv.second;
        std::sort(s.begin(), s.end());
        for (size_t k = 1; k < s.size(); ++k) {
            double dv = s[k].first - s[k - 1].first;
            if (dv > 0.0) smax = std::max(smax, (s[k].second - s[k - 1].second) / dv);
        }
    }
    Params best{};
    best.n = (smax > 0.0) ? 1.0 / (ut * smax) : 5.0;
    best.n = std::min(5.0, std::max(1.0, best.n));
    const double lcks[] = {0.0, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0};
    double bestc = std::numeric_limits<double>::infinity();
    const int steps = 400;
    double span = vmax - vmin;
    if (span <= 0.0) span = 1.0;
    Eigen::VectorXd r;
    Data d{pts, {}};
    Eigen::VectorXd w(pts.size());
    for (size_t i = 0; i < pts.size(); ++i) w((int)i) = pts[i].w;
    double w2 = w.squaredNorm();
    for (double l : lcks) {
        for (int k = 0; k <= steps; ++k) {
            Params p{best.n, 0.0, vmin - 0.25 * span + 1.5 * span * k / steps, l};
            Residuals(d, p, ut, r, nullptr);
            // r_i = w_i (lnis + e_i) at lnis 0: the lnis minimising
            // sum (r_i + w_i lnis)^2 is -sum(w_i r_i)/sum(w_i^2)
            double mean = w.dot(r) / w2;
            double c = 0.5 * (r - mean * w).squaredNorm();
            if (c < bestc) {
                bestc = c;
                best.vt0 = p.vt0;
                best.l = l;
                best.lnis = -mean;
            }
        }
    }
    return best;
}

struct FitResult {
    Params p, init;
    int iterations = 0;
    bool converged = false;
    double cost = 0.0;
    Eigen::VectorXd r;
};

FitResult Levenberg(const Data &pts, double ut, int maxiter, const Params *start, const bool hold[4])
{
    FitResult res;
    Params p = start ? *start : InitialGuess(pts.pts, ut);
    Project(p);
    res.init = p;
    Eigen::VectorXd r, rn;
    Eigen::MatrixXd J;
    Residuals(pts, p, ut, r, &J);
    double cost = Cost(r);
    double lambda = 1e-3;
    int it = 0;
    bool conv = false;
    while (it < maxiter && !conv) {
        ++it;
        Eigen::Matrix4d A = J.transpose() * J;
        Eigen::Vector4d g = J.transpose() * r;
        Eigen::Vector4d d = A.diagonal().cwiseMax(1e-30);
        // active bounds: a parameter on its bound whose descent direction
        // leaves the box is held fixed for this iteration
        bool fixed[4] = {false, false, false, false};
        fixed[0] = (p.n <= N_MIN && g(0) > 0.0) || (p.n >= N_MAX && g(0) < 0.0);
        fixed[3] = (p.l <= L_MIN && g(3) > 0.0) || (p.l >= L_MAX && g(3) < 0.0);
        for (int j = 0; j < 4; ++j) fixed[j] = fixed[j] || hold[j];
        bool accepted = false;
        while (!accepted) {
            Eigen::Matrix4d M = A;
            M.diagonal() += lambda * d;
            Eigen::Vector4d rhs = -g;
            HoldFixed(M, rhs, fixed);
            Eigen::Vector4d delta = M.ldlt().solve(rhs);
            if (!delta.allFinite()) {
                lambda *= 10.0;
            } else {
                Params q{p.n + delta(0), p.lnis + delta(1), p.vt0 + delta(2), p.l + delta(3)};
                Project(q);
                Residuals(pts, q, ut, rn, nullptr);
                double cn = Cost(rn);
                if (std::isfinite(cn) && cn < cost) {
                    double rel = std::max({std::fabs(q.n - p.n) / p.n,
                                           std::fabs(q.lnis - p.lnis) / std::max(1.0, std::fabs(p.lnis)),
                                           std::fabs(q.vt0 - p.vt0),
                                           std::fabs(q.l - p.l)});
                    double drop = cost - cn;
                    p = q;
                    cost = cn;
                    accepted = true;
                    lambda = std::max(1e-12, lambda / 10.0);
                    Residuals(pts, p, ut, r, &J);
                    if (rel <= 1e-10 || drop <= 1e-15 * (cost + drop) || cost < 1e-30) {
                        conv = true;
                    }
                } else {
                    lambda *= 10.0;
                }
            }
            if (!accepted && lambda > 1e16) {
                // no step lowers the cost: converged if the Gauss-Newton
                // step (free parameters, no damping) predicts a decrease
                // below 1e-12 of the cost or below the rounding of the
                // residuals, i.e. below what the cost resolves
                Eigen::Matrix4d M = A;
                Eigen::Vector4d rhs = -g;
                HoldFixed(M, rhs, fixed);
                Eigen::Vector4d gn = M.completeOrthogonalDecomposition().solve(rhs);
                double pred = 0.5 * std::fabs(rhs.dot(gn));
                if (cost < 1e-30 || pred <= 1e-12 * cost || pred <= RoundingFloor(pts, p, r)) conv = true;
                break;
            }
        }
        if (!accepted && !conv) break;
    }
    res.p = p;
    res.iterations = it;
    res.converged = conv;
    res.cost = cost;
    res.r = r;
    return res;
}

// ---------------------------------------------------------------- Tcl commands

struct Sub {
    const char *name;
    int nargs;
    const char *usage;
};

const Sub SUBS[] = {
    {"ut", 1, "ut TEMP_C"},
    {"qi", 1, "qi V"},
    {"lnqi", 1, "lnqi V"},
    {"idsat", 2, "idsat QS LCK"},
    {"gms", 2, "gms QS LCK"},
    {"gms_of_id", 2, "gms_of_id ID LCK"},
    {"gmsid", 2, "gmsid ID LCK"},
    {"id", 8, "id VGS VSB WL N ISPEC_SQ VT0 LCK UT"},
    {"ic", 3, "ic ID ISPEC_SQ WL"},
    {"k1", 2, "k1 THETA N"},
    {"k2", 3, "k2 THETA PSIP N"},
    {"solve_lck", 2, "solve_lck ID GMS"},
    {"cs_w", 4, "cs_w IC OMEGA ELL LCK"},
    {"cs_idb", 4, "cs_idb IC OMEGA ELL LCK"},
    {"cs_opt", 3, "cs_opt OMEGA ELL LCK"},
};
const char *const SUB_NAMES[] = {"ut", "qi", "lnqi", "idsat", "gms", "gms_of_id", "gmsid",
                                 "id", "ic", "k1", "k2", "solve_lck", "cs_w", "cs_idb",
                                 "cs_opt", nullptr};
enum SubIdx { UT, QI, LNQI, IDSAT, GMS, GMS_OF_ID, GMSID, ID, IC, K1, K2, SOLVE_LCK, CS_W,
              CS_IDB, CS_OPT };

int EkvBody(Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc < 2) WrongArgs(interp, 1, objv, "subcommand ?arg ...?");
    int sub = GetIndex(interp, objv[1], SUB_NAMES, "subcommand", "forgenum::ekv", "SUBCOMMAND");
    const Sub &s = SUBS[sub];
    if (objc != 2 + s.nargs) {
        std::string usage = std::string(s.usage);
        usage = usage.substr(usage.find(' ') + 1);
        WrongArgs(interp, 2, objv, usage.c_str());
    }
    std::string cmd = std::string("forgenum::ekv ") + s.name;
    auto arg = [&](int k, const char *what) {
        return GetFinite(objv[2 + k], cmd + ": " + what + " (argument " + std::to_string(k + 1) + ")");
    };
    auto pos = [&](int k, const char *what) {
        return GetPositive(objv[2 + k], cmd + ": " + what + " (argument " + std::to_string(k + 1) + ")");
    };
    auto nonneg = [&](int k, const char *what) {
        return GetNonNegative(objv[2 + k], cmd + ": " + what + " (argument " + std::to_string(k + 1) + ")");
    };
    double out = 0.0;
    switch ((SubIdx)sub) {
    case UT: out = ThermalVoltage(arg(0, "TEMP_C")); break;
    case QI: out = std::exp(LnQi(arg(0, "V"))); break;
    case LNQI: out = LnQi(arg(0, "V")); break;
    case IDSAT: out = IdSat(nonneg(0, "QS"), nonneg(1, "LCK")); break;
    case GMS: out = GmsOfQs(nonneg(0, "QS"), nonneg(1, "LCK")); break;
    case GMS_OF_ID: out = GmsOfId(nonneg(0, "ID"), nonneg(1, "LCK")); break;
    case GMSID: out = GmsIdRatio(nonneg(0, "ID"), nonneg(1, "LCK")); break;
    case ID: {
        double vgs = arg(0, "VGS"), vsb = arg(1, "VSB"), wl = pos(2, "WL"), n = pos(3, "N");
        double is = pos(4, "ISPEC_SQ"), vt0 = arg(5, "VT0"), l = nonneg(6, "LCK"), ut = pos(7, "UT");
        SatPoint sp = Sat(LnQi(Drive(vgs, vsb, n, vt0, ut)), l);
        out = is * wl * std::exp(sp.lnid);
        break;
    }
    case IC: {
        double id = arg(0, "ID"), is = pos(1, "ISPEC_SQ"), wl = pos(2, "WL");
        out = id / (is * wl);
        break;
    }
    case K1: {
        double th = nonneg(0, "THETA"), n = pos(1, "N");
        out = th * (0.5 - (n - 1.0) / n);
        break;
    }
    case K2: {
        double th = nonneg(0, "THETA"), psip = nonneg(1, "PSIP"), n = pos(2, "N");
        out = 1.0 + th * psip * (n - 1.0) / n;
        break;
    }
    case SOLVE_LCK: out = SolveLck(pos(0, "ID"), pos(1, "GMS")); break;
    case CS_W:
    case CS_IDB: {
        double ic = pos(0, "IC"), om = pos(1, "OMEGA"), ell = pos(2, "ELL"), l = nonneg(3, "LCK");
        out = (sub == CS_W) ? CsW(ic, om, ell, l) : CsIdb(ic, om, ell, l);
        if (!std::isfinite(out)) {
            throw NumError("DOMAIN", cmd + ": gms " + std::to_string(GmsOfId(ic, l)) +
                                         " at IC " + std::to_string(ic) +
                                         " does not exceed Omega ell = " + std::to_string(om * ell));
        }
        break;
    }
    case CS_OPT: {
        CsOpt o = CsOptimum(pos(0, "OMEGA"), pos(1, "ELL"), nonneg(2, "LCK"));
        Tcl_Obj *el[8] = {Tcl_NewStringObj("icopt", -1), Dbl(o.ic),
                          Tcl_NewStringObj("wopt", -1), Dbl(o.w),
                          Tcl_NewStringObj("idbopt", -1), Dbl(o.idb),
                          Tcl_NewStringObj("gms", -1), Dbl(o.gms)};
        Tcl_SetObjResult(interp, Tcl_NewListObj(8, el));
        return TCL_OK;
    }
    }
    if (!std::isfinite(out)) throw NumError("DOMAIN", cmd + ": result is not finite");
    Tcl_SetObjResult(interp, Dbl(out));
    return TCL_OK;
}

// The rows of -points (5 or 6 numbers) or -gmid (3 or 4 numbers), checked.
std::vector<std::vector<double>> ReadRows(Tcl_Obj *rows, const std::string &cmd,
                                          const char *opt, const char *what,
                                          const char *const *field, int nbase, int npos)
{
    int n = 0;
    Tcl_Obj **el = nullptr;
    if (Tcl_ListObjGetElements(nullptr, rows, &n, &el) != TCL_OK) {
        throw NumError("VALUE", cmd + ": " + opt + " is not a valid Tcl list");
    }
    std::string form = "{";
    for (int j = 0; j < nbase; ++j) form += std::string(j ? " " : "") + field[j];
    form += " ?weight?}";
    std::vector<std::vector<double>> out(n);
    for (int i = 0; i < n; ++i) {
        int k = 0;
        Tcl_Obj **f = nullptr;
        std::string where = cmd + ": " + what + " " + std::to_string(i);
        if (Tcl_ListObjGetElements(nullptr, el[i], &k, &f) != TCL_OK || (k != nbase && k != nbase + 1)) {
            throw NumError("VALUE", where + " is not a list of " + std::to_string(nbase) + " or " +
                                        std::to_string(nbase + 1) + " numbers " + form + ": \"" +
                                        std::string(Tcl_GetString(el[i])) + "\"");
        }
        std::vector<double> v(nbase + 1, 1.0);
        for (int j = 0; j < k; ++j) {
            std::string name = (j < nbase) ? field[j] : "weight";
            std::string w = where + " element " + std::to_string(j) + " (" + name + ")";
            v[j] = (j >= nbase - npos) ? GetPositive(f[j], w) : GetFinite(f[j], w);
        }
        out[i] = v;
    }
    return out;
}

int FitBody(Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    static const char *const OPTS[] = {"-points", "-temp", "-maxiter", "-gmid", "-start", "-hold", nullptr};
    const std::string cmd = "forgenum::ekvfit";
    if (objc < 2 || (objc - 1) % 2 != 0) {
        WrongArgs(interp, 1, objv, "-points ROWS -temp TEMP_C ?-gmid GROWS? ?-start PARAMS? ?-hold NAMES? ?-maxiter N?");
    }
    Tcl_Obj *rows = nullptr, *grows = nullptr, *start = nullptr, *holdObj = nullptr;
    bool haveTemp = false;
    double temp = 0.0;
    int maxiter = 200;
    for (int i = 1; i < objc; i += 2) {
        int o = GetIndex(interp, objv[i], OPTS, "option", cmd, "OPTION");
        switch (o) {
        case 0: rows = objv[i + 1]; break;
        case 1: temp = GetFinite(objv[i + 1], cmd + ": -temp"); haveTemp = true; break;
        case 2: {
            if (Tcl_GetIntFromObj(nullptr, objv[i + 1], &maxiter) != TCL_OK || maxiter < 1) {
                throw NumError("VALUE", cmd + ": -maxiter must be a positive integer: \"" +
                                            std::string(Tcl_GetString(objv[i + 1])) + "\"");
            }
            break;
        }
        case 3: grows = objv[i + 1]; break;
        case 4: start = objv[i + 1]; break;
        case 5: holdObj = objv[i + 1]; break;
        }
    }
    if (!rows) throw NumError("ARGS", cmd + ": -points is required");
    if (!haveTemp) throw NumError("ARGS", cmd + ": -temp is required");
    double ut = ThermalVoltage(temp);
    static const char *const FIELD[] = {"vgs", "vds", "vsb", "id", "wl"};
    static const char *const GFIELD[] = {"id", "wl", "gmutid"};
    Data data;
    for (const auto &v : ReadRows(rows, cmd, "-points", "point", FIELD, 5, 2)) {
        data.pts.push_back(Point{v[0], v[1], v[2], v[3], v[4], v[5]});
    }
    if (grows) {
        for (const auto &v : ReadRows(grows, cmd, "-gmid", "gmid row", GFIELD, 3, 3)) {
            data.gms.push_back(GmPoint{v[0], v[1], v[2], v[3]});
        }
    }
    static const char *const PNAMES[] = {"n", "ispec_sq", "vt0", "lambda_ck", nullptr};
    bool hold[4] = {false, false, false, false};
    int nfree = 4;
    if (holdObj) {
        if (!start) throw NumError("ARGS", cmd + ": -hold needs -start (the values held)");
        int k = 0;
        Tcl_Obj **el = nullptr;
        if (Tcl_ListObjGetElements(nullptr, holdObj, &k, &el) != TCL_OK) {
            throw NumError("VALUE", cmd + ": -hold is not a valid Tcl list");
        }
        for (int j = 0; j < k; ++j) {
            int idx = GetIndex(interp, el[j], PNAMES, "parameter", cmd + " -hold", "VALUE");
            if (!hold[idx]) --nfree;
            hold[idx] = true;
        }
        if (nfree == 0) throw NumError("VALUE", cmd + ": -hold leaves no parameter to fit");
    }
    const std::string needs = (nfree == 4) ? std::string("four parameters need at least 4")
                                           : std::to_string(nfree) + " free parameters need at least " +
                                                 std::to_string(nfree);
    const int n = (int)data.pts.size();
    const int ng = (int)data.gms.size();
    if (!grows && n < nfree) {
        throw NumError("VALUE", cmd + ": -points holds " + std::to_string(n) + " points; " + needs);
    }
    if (grows && n < 1) {
        throw NumError("VALUE", cmd + ": -points holds no point; VT0 needs at least one");
    }
    if (grows && n + ng < nfree) {
        throw NumError("VALUE", cmd + ": -points and -gmid hold " + std::to_string(n) + " + " +
                                    std::to_string(ng) + " rows; " + needs);
    }
    Params p0{};
    if (start) {
        static const char *const KEYS[] = {"n", "ispec_sq", "vt0", "lambda_ck"};
        double v[4];
        for (int j = 0; j < 4; ++j) {
            Tcl_Obj *key = Tcl_NewStringObj(KEYS[j], -1);
            Tcl_IncrRefCount(key);
            Tcl_Obj *val = nullptr;
            int rc = Tcl_DictObjGet(nullptr, start, key, &val);
            Tcl_DecrRefCount(key);
            if (rc != TCL_OK || !val) {
                throw NumError("VALUE", cmd + ": -start is not a dict holding n ispec_sq vt0 lambda_ck: \"" +
                                            std::string(Tcl_GetString(start)) + "\"");
            }
            std::string what = cmd + ": -start " + KEYS[j];
            v[j] = (j == 2) ? GetFinite(val, what) : (j == 3 ? GetNonNegative(val, what) : GetPositive(val, what));
        }
        p0 = Params{v[0], std::log(v[1]), v[2], v[3]};
    }
    FitResult fr = Levenberg(data, ut, maxiter, start ? &p0 : nullptr, hold);
    if (!fr.converged) {
        throw NumError("NOCONVERGE", cmd + ": no convergence after " + std::to_string(fr.iterations) +
                                         " iterations (limit " + std::to_string(maxiter) +
                                         "), cost " + std::to_string(fr.cost) + " over " +
                                         std::to_string(n + ng) + " points");
    }
    Tcl_Obj *rel = Tcl_NewListObj(0, nullptr);
    double maxrel = 0.0, ss = 0.0;
    for (int i = 0; i < n; ++i) {
        double e = fr.r(i) / data.pts[i].w;
        ss += e * e;
        maxrel = std::max(maxrel, std::fabs(std::expm1(e)));
        Tcl_ListObjAppendElement(nullptr, rel, Dbl(std::expm1(e)));
    }
    Tcl_Obj *grel = Tcl_NewListObj(0, nullptr);
    for (int k = 0; k < ng; ++k) {
        Tcl_ListObjAppendElement(nullptr, grel, Dbl(std::expm1(fr.r(n + k) / data.gms[k].w)));
    }
    Tcl_Obj *init = Tcl_NewListObj(0, nullptr);
    auto put = [](Tcl_Obj *d, const char *k, Tcl_Obj *v) {
        Tcl_ListObjAppendElement(nullptr, d, Tcl_NewStringObj(k, -1));
        Tcl_ListObjAppendElement(nullptr, d, v);
    };
    put(init, "n", Dbl(fr.init.n));
    put(init, "ispec_sq", Dbl(std::exp(fr.init.lnis)));
    put(init, "vt0", Dbl(fr.init.vt0));
    put(init, "lambda_ck", Dbl(fr.init.l));
    Tcl_Obj *d = Tcl_NewListObj(0, nullptr);
    put(d, "n", Dbl(fr.p.n));
    put(d, "ispec_sq", Dbl(std::exp(fr.p.lnis)));
    put(d, "vt0", Dbl(fr.p.vt0));
    put(d, "lambda_ck", Dbl(fr.p.l));
    put(d, "iterations", Tcl_NewIntObj(fr.iterations));
    put(d, "converged", Tcl_NewIntObj(1));
    put(d, "cost", Dbl(fr.cost));
    put(d, "rms_ln", Dbl(std::sqrt(ss / n)));
    put(d, "max_abs_rel", Dbl(maxrel));
    put(d, "rel", rel);
    put(d, "gmid_rel", grel);
    put(d, "initial", init);
    Tcl_SetObjResult(interp, d);
    return TCL_OK;
}

template <int (*Body)(Tcl_Interp *, int, Tcl_Obj *const[])>
int Guarded(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        return Body(interp, objc, objv);
    } catch (const NumError &e) {
        Fail(interp, e.kind, e.what());
    } catch (const std::exception &e) {
        Fail(interp, "INTERNAL", std::string("internal error: ") + e.what());
    } catch (...) {
        Fail(interp, "INTERNAL", "internal error: unknown exception");
    }
    return TCL_ERROR;
}

}  // namespace

int Forgenum_FitInit(Tcl_Interp *interp)
{
    if (Tcl_CreateObjCommand(interp, "::forgenum::ekv", Guarded<EkvBody>, nullptr, nullptr) == nullptr) {
        return TCL_ERROR;
    }
    if (Tcl_CreateObjCommand(interp, "::forgenum::ekvfit", Guarded<FitBody>, nullptr, nullptr) == nullptr) {
        return TCL_ERROR;
    }
    return TCL_OK;
}
