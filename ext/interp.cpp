// interp.cpp: table interpolation for forge-inversion. Numerics only: no file
// I/O, no ngspice, no policy. Registers two Tcl commands:
//
//   forgenum::grid new -axes {xs ?ys? ?zs?} -values FLATLIST ?-method cubic|linear?
//       -> handle (grid1, grid2, ... per interpreter). Default method: cubic.
//   forgenum::grid eval HANDLE x ?y? ?z?      -> {f df/dx ?df/dy? ?df/dz?}
//   forgenum::grid evalmany HANDLE POINTS     -> {{f df/dx ...} ...}, one per point
//   forgenum::grid coeffs HANDLE              -> {knots {t_x ?t_y? ?t_z?} coeffs FLATLIST order K}
//   forgenum::grid free HANDLE                -> ""
//   forgenum::lininterp2 XS YS VALUES x y     -> {f df/dx df/dy}
//
// Errors return TCL_ERROR with -errorcode {FORGE NUM KIND}, KIND one of
// ARGS (argument count, missing option), SUBCOMMAND, OPTION, METHOD,
// DIM (number of axes or of coordinates), AXIS (axis not strictly increasing
// or too short), VALUE (a list element that is not a finite number; the
// message names its 0-based index), COUNT (value count differs from the
// product of the axis lengths; the message gives expected and got),
// HANDLE (unknown grid handle), INTERNAL (any other C++ exception).
//
// THE INTERPOLANT. Every grid is stored as a tensor-product B-spline of order
// K (degree K-1) over 1 to 3 axes:
//
//   f(x, y, z) = sum_i sum_j sum_l  c[(i*ny + j)*nz + l]
//                * B_i(x; t_x) * B_j(y; t_y) * B_l(z; t_z)
//
// with fewer sums for fewer axes; c in C order (last axis fastest), exactly as
// `coeffs` returns it. n_a = length(t_a) - K coefficients on axis a, which is
// also the number of grid points of that axis.
//   -method cubic:  K = 4. Knots, for grid points x_0 < ... < x_{n-1} (n >= 4):
//                   t = {x_0 x_0 x_0 x_0  x_2 x_3 ... x_{n-3}  x_{n-1} x_{n-1} x_{n-1} x_{n-1}}
//                   (not-a-knot ends: x_1 and x_{n-2} are not knots; n = 4 gives
//                   one cubic). c solves the collocation f(grid point) = value
//                   along each axis in turn (Eigen partial-pivot LU), so the
//                   spline passes through every grid value and is C2.
//   -method linear: K = 2. t = {x_0 x_0 x_1 ... x_{n-2} x_{n-1} x_{n-1}} (n >= 2),
//                   c = the grid values: multilinear interpolation.
// The B_i are the Cox-de Boor B-splines: B_{i,1}(u) = 1 if t_i <= u < t_{i+1}
// else 0, B_{i,k} = (u - t_i)/(t_{i+k-1} - t_i) B_{i,k-1}
//                 + (t_{i+k} - u)/(t_{i+k} - t_{i+1}) B_{i+1,k-1}
// (a term with a zero denominator is 0), except that u equal to the last knot
// belongs to the last knot interval of non-zero length (ending at x_{n-1}).
// So at an interior knot the right-hand interval is used; for linear this fixes which
// one-sided slope a derivative at a grid point returns (the right-hand one;
// the left-hand one at the last grid point).
// Derivatives are the analytic derivatives of the B-spline basis.
//
// OUTSIDE THE GRID (on any axis) the value is the first-order Taylor expansion
// from the nearest point of the grid box pb = clamp(p):
//   f(p) = F(pb) + sum over the axes a where p is outside of dF/da(pb) (p_a - pb_a)
// and the returned derivatives are the exact derivatives of that expression:
// dF/da(pb) on an outside axis a; dF/db(pb) + sum over outside a of
// d2F/da db(pb) (p_a - pb_a) on an inside axis b. It is continuous in value
// and gradient across the box faces and never clamps. A Verilog-A generator
// that reproduces `eval` must implement this same rule around the spline.
//
// lininterp2 is bilinear on the cell holding (x, y); past an end of an axis it
// uses the end cell with its fractional coordinate unclamped (the bilinear
// cell polynomial extended), the way static timing tools read Liberty NLDM
// tables. This differs from `grid -method linear` only where both x and y are
// outside: there lininterp2 keeps the cross term d2f/dxdy * dx * dy and grid
// does not. VALUES is flat in C order, y fastest (Liberty rows concatenated).
#include "forgenum.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace forgenum;

const char *const AXIS_NAME[3] = {"x", "y", "z"};

std::string AxisLabel(int a)
{
    return "axis " + std::to_string(a) + " (" + AXIS_NAME[a] + ")";
}

void GetList(Tcl_Obj *obj, int *n, Tcl_Obj ***elems, const std::string &what)
{
    if (Tcl_ListObjGetElements(nullptr, obj, n, elems) != TCL_OK) {
        throw NumError("VALUE", what + " is not a valid Tcl list");
    }
}

// Every element of a list as a finite double; `what` prefixes "index N".
std::vector<double> GetDoubles(Tcl_Obj *obj, const std::string &what)
{
    int n = 0;
    Tcl_Obj **el = nullptr;
    GetList(obj, &n, &el, what);
    std::vector<double> v(n);
    for (int i = 0; i < n; ++i) {
        v[i] = GetFinite(el[i], what + " index " + std::to_string(i));
    }
    return v;
}

// Strictly increasing with at least `minPts` points, else AXIS error.
void CheckAxis(Tcl_Obj *obj, const std::vector<double> &x, int minPts, const std::string &what,
               const std::string &why)
{
    if ((int)x.size() < minPts) {
        throw NumError("AXIS", what + " has " + std::to_string(x.size()) + " point" +
                                   (x.size() == 1 ? "" : "s") + "; " + why + " needs at least " +
                                   std::to_string(minPts));
    }
    int n = 0;
    Tcl_Obj **el = nullptr;
    Tcl_ListObjGetElements(nullptr, obj, &n, &el);
    for (size_t i = 1; i < x.size(); ++i) {
        if (!(x[i] > x[i - 1])) {
            throw NumError("AXIS", what + " is not strictly increasing at index " +
                                       std::to_string(i) + ": \"" + Tcl_GetString(el[i]) +
                                       "\" after \"" + Tcl_GetString(el[i - 1]) + "\"");
        }
    }
}

// ---------------------------------------------------------------- the engine

struct Axis {
    std::vector<double> x;   // grid points
    std::vector<double> t;   // full knot vector, length n + order
    int n = 0;               // coefficients on this axis (= grid points)
};

struct Spline {
    int dim = 0;
    int order = 4;           // K: 4 cubic, 2 linear
    std::vector<Axis> ax;
    std::vector<double> c;   // control coefficients, C order
};

// Largest mu in [p, n-1] with t[mu] <= u; u is inside [t[p], t[n]].
int FindSpan(const Axis &a, int p, double u)
{
    auto it = std::upper_bound(a.t.begin() + p + 1, a.t.begin() + a.n, u);
    return int(it - a.t.begin()) - 1;
}

// Values N[0..p] and first derivatives dN[0..p] of B_{mu-p..mu} at u
// (The NURBS Book, algorithm A2.2, and the derivative of the recursion).
void BasisDers(const Axis &a, int p, int mu, double u, double *N, double *dN)
{
    double left[4], right[4], Nm[4];
    const std::vector<double> &t = a.t;
    N[0] = 1.0;
    Nm[0] = 1.0;
    for (int j = 1; j <= p; ++j) {
        if (j == p) std::copy(N, N + p, Nm);
        left[j] = u - t[mu + 1 - j];
        right[j] = t[mu + j] - u;
        double saved = 0.0;
        for (int r = 0; r < j; ++r) {
            double temp = N[r] / (right[r + 1] + left[j - r]);
            N[r] = saved + right[r + 1] * temp;
            saved = left[j - r] * temp;
        }
        N[j] = saved;
    }
    if (p == 0) {
        dN[0] = 0.0;
        return;
    }
    for (int r = 0; r <= p; ++r) {
        int i = mu - p + r;
        double d = 0.0;
        if (r >= 1) d += Nm[r - 1] / (t[i + p] - t[i]);
        if (r <= p - 1) d -= Nm[r] / (t[i + p + 1] - t[i + 1]);
        dN[r] = p * d;
    }
}

void BuildKnots(Axis &a, int order)
{
    const std::vector<double> &x = a.x;
    int n = (int)x.size();
    a.n = n;
    a.t.clear();
    if (order == 4) {
        for (int k = 0; k < 4; ++k) a.t.push_back(x.front());
        for (int i = 2; i <= n - 3; ++i) a.t.push_back(x[i]);
        for (int k = 0; k < 4; ++k) a.t.push_back(x.back());
    } else {
        a.t.push_back(x.front());
        for (int i = 0; i < n; ++i) a.t.push_back(x[i]);
        a.t.push_back(x.back());
    }
}

// Replace c by the solution of the collocation system along every axis.
void SolveCollocation(Spline &s)
{
    const int p = s.order - 1;
    std::vector<int> dims(s.dim);
    for (int a = 0; a < s.dim; ++a) dims[a] = s.ax[a].n;
    for (int a = 0; a < s.dim; ++a) {
        const Axis &ax = s.ax[a];
        const int na = ax.n;
        Eigen::MatrixXd A = Eigen::MatrixXd::Zero(na, na);
        double N[4], dN[4];
        for (int i = 0; i < na; ++i) {
            int mu = FindSpan(ax, p, ax.x[i]);
            BasisDers(ax, p, mu, ax.x[i], N, dN);
            for (int r = 0; r <= p; ++r) A(i, mu - p + r) = N[r];
        }
        long stride = 1, outer = 1;
        for (int b = a + 1; b < s.dim; ++b) stride *= dims[b];
        for (int b = 0; b < a; ++b) outer *= dims[b];
        Eigen::MatrixXd M(na, outer * stride);
        for (long o = 0; o < outer; ++o)
            for (int i = 0; i < na; ++i)
                for (long q = 0; q < stride; ++q)
                    M(i, o * stride + q) = s.c[(o * na + i) * stride + q];
        Eigen::PartialPivLU<Eigen::MatrixXd> lu(A);
        Eigen::MatrixXd X = lu.solve(M);
        double scale = std::max(1.0, M.cwiseAbs().maxCoeff());
        double resid = (A * X - M).cwiseAbs().maxCoeff();
        if (!(resid <= 1e-9 * scale)) {
            throw NumError("INTERNAL", "collocation along " + AxisLabel(a) +
                                           " is ill-conditioned (residual " +
                                           std::to_string(resid) + ")");
        }
        for (long o = 0; o < outer; ++o)
            for (int i = 0; i < na; ++i)
                for (long q = 0; q < stride; ++q)
                    s.c[(o * na + i) * stride + q] = X(i, o * stride + q);
    }
}

// f and df/da at p (dim coordinates), with the extrapolation rule above.
void Evaluate(const Spline &s, const double *p, double *f, double *grad)
{
    const int deg = s.order - 1;
    // Padded to 3 axes: a missing axis has one basis function, value 1, slope 0.
    int kk[3] = {1, 1, 1}, first[3] = {0, 0, 0}, n[3] = {1, 1, 1};
    double w[3][2][4] = {{{1, 0, 0, 0}, {0, 0, 0, 0}},
                         {{1, 0, 0, 0}, {0, 0, 0, 0}},
                         {{1, 0, 0, 0}, {0, 0, 0, 0}}};
    bool out[3] = {false, false, false};
    double delta[3] = {0, 0, 0};
    for (int a = 0; a < s.dim; ++a) {
        const Axis &ax = s.ax[a];
        double lo = ax.x.front(), hi = ax.x.back();
        double u = p[a];
        if (u < lo) { out[a] = true; delta[a] = u - lo; u = lo; }
        if (u > hi) { out[a] = true; delta[a] = u - hi; u = hi; }
        int mu = FindSpan(ax, deg, u);
        BasisDers(ax, deg, mu, u, w[a][0], w[a][1]);
        kk[a] = s.order;
        first[a] = mu - deg;
        n[a] = ax.n;
    }
    // S[sx][sy][sz]: the sum with the derivative basis on the axes whose bit is 1.
    double S[2][2][2] = {};
    for (int i = 0; i < kk[0]; ++i) {
        double T[2][2] = {};
        for (int j = 0; j < kk[1]; ++j) {
            const double *c = &s.c[((long)(first[0] + i) * n[1] + first[1] + j) * n[2] + first[2]];
            double L0 = 0.0, L1 = 0.0;
            for (int l = 0; l < kk[2]; ++l) {
                L0 += c[l] * w[2][0][l];
                L1 += c[l] * w[2][1][l];
            }
            for (int sy = 0; sy < 2; ++sy) {
                T[sy][0] += w[1][sy][j] * L0;
                T[sy][1] += w[1][sy][j] * L1;
            }
        }
        for (int sx = 0; sx < 2; ++sx)
            for (int sy = 0; sy < 2; ++sy)
                for (int sz = 0; sz < 2; ++sz) S[sx][sy][sz] += w[0][sx][i] * T[sy][sz];
    }
    auto D = [&](int a, int b) {   // d/da (and d/db if b >= 0 and b != a)
        int bits[3] = {0, 0, 0};
        bits[a] = 1;
        if (b >= 0) bits[b] = 1;
        return S[bits[0]][bits[1]][bits[2]];
    };
    double val = S[0][0][0];
    for (int a = 0; a < s.dim; ++a)
        if (out[a]) val += D(a, -1) * delta[a];
    *f = val;
    for (int b = 0; b < s.dim; ++b) {
        double g = D(b, -1);
        if (!out[b]) {
            for (int a = 0; a < s.dim; ++a)
                if (out[a]) g += D(a, b) * delta[a];
        }
        grad[b] = g;
    }
}

// Index i in [0, n-2] of the cell used for u: the last i with x[i] <= u.
int CellIndex(const std::vector<double> &x, double u)
{
    int n = (int)x.size();
    auto it = std::upper_bound(x.begin() + 1, x.begin() + (n - 1), u);
    return int(it - x.begin()) - 1;
}

// ---------------------------------------------------------------- Tcl layer

struct GridState {
    std::map<std::string, std::unique_ptr<Spline>> grids;
    unsigned long next = 1;
};

Tcl_Obj *ResultList(int dim, double f, const double *g)
{
    Tcl_Obj *el[4];
    el[0] = Tcl_NewDoubleObj(f);
    for (int a = 0; a < dim; ++a) el[a + 1] = Tcl_NewDoubleObj(g[a]);
    return Tcl_NewListObj(dim + 1, el);
}

Tcl_Obj *DoubleList(const std::vector<double> &v)
{
    std::vector<Tcl_Obj *> el(v.size());
    for (size_t i = 0; i < v.size(); ++i) el[i] = Tcl_NewDoubleObj(v[i]);
    return Tcl_NewListObj((int)el.size(), el.data());
}

Spline &Lookup(GridState *st, Tcl_Obj *h, const std::string &cmd)
{
    auto it = st->grids.find(Tcl_GetString(h));
    if (it == st->grids.end()) {
        throw NumError("HANDLE", cmd + ": unknown grid handle \"" + std::string(Tcl_GetString(h)) + "\"");
    }
    return *it->second;
}

int GridNew(Tcl_Interp *interp, GridState *st, int objc, Tcl_Obj *const objv[])
{
    const std::string cmd = "forgenum::grid new";
    static const char *const opts[] = {"-axes", "-values", "-method", nullptr};
    static const char *const methods[] = {"cubic", "linear", nullptr};
    const char *usage = "-axes {xs ?ys? ?zs?} -values FLATLIST ?-method cubic|linear?";
    if ((objc - 2) % 2 != 0) WrongArgs(interp, 2, objv, usage);
    Tcl_Obj *axesObj = nullptr, *valuesObj = nullptr;
    int method = 0;
    for (int i = 2; i < objc; i += 2) {
        switch (GetIndex(interp, objv[i], opts, "option", cmd, "OPTION")) {
        case 0: axesObj = objv[i + 1]; break;
        case 1: valuesObj = objv[i + 1]; break;
        default: method = GetIndex(interp, objv[i + 1], methods, "method", cmd, "METHOD"); break;
        }
    }
    if (axesObj == nullptr) throw NumError("ARGS", cmd + ": -axes is required");
    if (valuesObj == nullptr) throw NumError("ARGS", cmd + ": -values is required");
    auto s = std::make_unique<Spline>();
    s->order = method == 0 ? 4 : 2;
    int na = 0;
    Tcl_Obj **axEl = nullptr;
    GetList(axesObj, &na, &axEl, cmd + ": -axes");
    if (na < 1 || na > 3) {
        throw NumError("DIM", cmd + ": -axes has " + std::to_string(na) + " axes; expected 1 to 3");
    }
    s->dim = na;
    s->ax.resize(na);
    long expected = 1;
    std::string shape;
    for (int a = 0; a < na; ++a) {
        s->ax[a].x = GetDoubles(axEl[a], cmd + ": " + AxisLabel(a));
        CheckAxis(axEl[a], s->ax[a].x, method == 0 ? 4 : 2, cmd + ": " + AxisLabel(a),
                  method == 0 ? "method cubic" : "method linear");
        BuildKnots(s->ax[a], s->order);
        expected *= (long)s->ax[a].x.size();
        shape += (a ? " x " : "") + std::to_string(s->ax[a].x.size());
    }
    int nv = 0;
    Tcl_Obj **vEl = nullptr;
    GetList(valuesObj, &nv, &vEl, cmd + ": -values");
    if (nv != expected) {
        throw NumError("COUNT", cmd + ": -values has " + std::to_string(nv) + " elements; expected " +
                                    std::to_string(expected) + " (" + shape + ")");
    }
    s->c.resize(nv);
    for (int i = 0; i < nv; ++i) s->c[i] = GetFinite(vEl[i], cmd + ": -values index " + std::to_string(i));
    if (s->order == 4) SolveCollocation(*s);
    std::string h = "grid" + std::to_string(st->next++);
    st->grids[h] = std::move(s);
    Tcl_SetObjResult(interp, Tcl_NewStringObj(h.c_str(), -1));
    return TCL_OK;
}

int GridEval(Tcl_Interp *interp, GridState *st, int objc, Tcl_Obj *const objv[])
{
    const std::string cmd = "forgenum::grid eval";
    if (objc < 4 || objc > 6) WrongArgs(interp, 2, objv, "handle x ?y? ?z?");
    const Spline &s = Lookup(st, objv[2], cmd);
    if (objc - 3 != s.dim) {
        throw NumError("DIM", cmd + ": grid " + Tcl_GetString(objv[2]) + " has " + std::to_string(s.dim) +
                                  " axes; got " + std::to_string(objc - 3) + " coordinates");
    }
    double p[3], f, g[3];
    for (int a = 0; a < s.dim; ++a)
        p[a] = GetFinite(objv[3 + a], cmd + ": coordinate " + std::to_string(a) + " (" + AXIS_NAME[a] + ")");
    Evaluate(s, p, &f, g);
    Tcl_SetObjResult(interp, ResultList(s.dim, f, g));
    return TCL_OK;
}

int GridEvalMany(Tcl_Interp *interp, GridState *st, int objc, Tcl_Obj *const objv[])
{
    const std::string cmd = "forgenum::grid evalmany";
    if (objc != 4) WrongArgs(interp, 2, objv, "handle POINTS");
    const Spline &s = Lookup(st, objv[2], cmd);
    int np = 0;
    Tcl_Obj **pts = nullptr;
    GetList(objv[3], &np, &pts, cmd + ": POINTS");
    std::vector<Tcl_Obj *> res;
    res.reserve(np);
    try {
        for (int k = 0; k < np; ++k) {
            int nc = 0;
            Tcl_Obj **co = nullptr;
            std::string what = cmd + ": point " + std::to_string(k);
            GetList(pts[k], &nc, &co, what);
            if (nc != s.dim) {
                throw NumError("DIM", what + " has " + std::to_string(nc) + " coordinates; expected " +
                                          std::to_string(s.dim));
            }
            double p[3], f, g[3];
            for (int a = 0; a < s.dim; ++a)
                p[a] = GetFinite(co[a], what + " coordinate " + std::to_string(a) + " (" + AXIS_NAME[a] + ")");
            Evaluate(s, p, &f, g);
            Tcl_Obj *r = ResultList(s.dim, f, g);
            Tcl_IncrRefCount(r);
            res.push_back(r);
        }
    } catch (...) {
        for (Tcl_Obj *r : res) Tcl_DecrRefCount(r);
        throw;
    }
    Tcl_Obj *list = Tcl_NewListObj((int)res.size(), res.data());
    for (Tcl_Obj *r : res) Tcl_DecrRefCount(r);
    Tcl_SetObjResult(interp, list);
    return TCL_OK;
}

int GridCoeffs(Tcl_Interp *interp, GridState *st, int objc, Tcl_Obj *const objv[])
{
    if (objc != 3) WrongArgs(interp, 2, objv, "handle");
    const Spline &s = Lookup(st, objv[2], "forgenum::grid coeffs");
    Tcl_Obj *knots = Tcl_NewListObj(0, nullptr);
    for (int a = 0; a < s.dim; ++a) Tcl_ListObjAppendElement(nullptr, knots, DoubleList(s.ax[a].t));
    Tcl_Obj *el[6] = {Tcl_NewStringObj("knots", -1), knots, Tcl_NewStringObj("coeffs", -1),
                      DoubleList(s.c), Tcl_NewStringObj("order", -1), Tcl_NewIntObj(s.order)};
    Tcl_SetObjResult(interp, Tcl_NewListObj(6, el));
    return TCL_OK;
}

int GridFree(Tcl_Interp *interp, GridState *st, int objc, Tcl_Obj *const objv[])
{
    if (objc != 3) WrongArgs(interp, 2, objv, "handle");
    Lookup(st, objv[2], "forgenum::grid free");
    st->grids.erase(Tcl_GetString(objv[2]));
    Tcl_ResetResult(interp);
    return TCL_OK;
}

template <class F>
int Guard(Tcl_Interp *interp, const char *cmd, F body)
{
    try {
        return body();
    } catch (const NumError &e) {
        return Fail(interp, e.kind, e.what());
    } catch (const std::exception &e) {
        return Fail(interp, "INTERNAL", std::string(cmd) + ": internal error: " + e.what());
    } catch (...) {
        return Fail(interp, "INTERNAL", std::string(cmd) + ": internal error");
    }
}

int GridCmd(ClientData cd, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    GridState *st = static_cast<GridState *>(cd);
    return Guard(interp, "forgenum::grid", [&]() -> int {
        static const char *const subs[] = {"new", "eval", "evalmany", "coeffs", "free", nullptr};
        if (objc < 2) WrongArgs(interp, 1, objv, "subcommand ?arg ...?");
        switch (GetIndex(interp, objv[1], subs, "subcommand", "forgenum::grid", "SUBCOMMAND")) {
        case 0: return GridNew(interp, st, objc, objv);
        case 1: return GridEval(interp, st, objc, objv);
        case 2: return GridEvalMany(interp, st, objc, objv);
        case 3: return GridCoeffs(interp, st, objc, objv);
        default: return GridFree(interp, st, objc, objv);
        }
    });
}

void GridDelete(ClientData cd)
{
    delete static_cast<GridState *>(cd);
}

int LinInterp2Cmd(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    return Guard(interp, "forgenum::lininterp2", [&]() -> int {
        const std::string cmd = "forgenum::lininterp2";
        if (objc != 6) WrongArgs(interp, 1, objv, "XS YS VALUES x y");
        std::vector<double> xs = GetDoubles(objv[1], cmd + ": XS");
        CheckAxis(objv[1], xs, 2, cmd + ": XS", "bilinear interpolation");
        std::vector<double> ys = GetDoubles(objv[2], cmd + ": YS");
        CheckAxis(objv[2], ys, 2, cmd + ": YS", "bilinear interpolation");
        int nv = 0;
        Tcl_Obj **vEl = nullptr;
        GetList(objv[3], &nv, &vEl, cmd + ": VALUES");
        const long nx = (long)xs.size(), ny = (long)ys.size();
        if (nv != nx * ny) {
            throw NumError("COUNT", cmd + ": VALUES has " + std::to_string(nv) + " elements; expected " +
                                        std::to_string(nx * ny) + " (" + std::to_string(nx) + " x " +
                                        std::to_string(ny) + ")");
        }
        std::vector<double> v(nv);
        for (int k = 0; k < nv; ++k) v[k] = GetFinite(vEl[k], cmd + ": VALUES index " + std::to_string(k));
        double x = GetFinite(objv[4], cmd + ": x");
        double y = GetFinite(objv[5], cmd + ": y");
        int i = CellIndex(xs, x), j = CellIndex(ys, y);
        double hx = xs[i + 1] - xs[i], hy = ys[j + 1] - ys[j];
        double u = (x - xs[i]) / hx, w = (y - ys[j]) / hy;
        double f00 = v[i * ny + j], f01 = v[i * ny + j + 1];
        double f10 = v[(i + 1) * ny + j], f11 = v[(i + 1) * ny + j + 1];
        double f = (1 - u) * (1 - w) * f00 + u * (1 - w) * f10 + (1 - u) * w * f01 + u * w * f11;
        double g[2] = {((1 - w) * (f10 - f00) + w * (f11 - f01)) / hx,
                       ((1 - u) * (f01 - f00) + u * (f11 - f10)) / hy};
        Tcl_SetObjResult(interp, ResultList(2, f, g));
        return TCL_OK;
    });
}

}  // namespace

int Forgenum_InterpInit(Tcl_Interp *interp)
{
    GridState *st = new GridState();
    if (Tcl_CreateObjCommand(interp, "::forgenum::grid", GridCmd, st, GridDelete) == nullptr) {
        delete st;
        return TCL_ERROR;
    }
    if (Tcl_CreateObjCommand(interp, "::forgenum::lininterp2", LinInterp2Cmd, nullptr, nullptr) == nullptr) {
        return TCL_ERROR;
    }
    return TCL_OK;
}
