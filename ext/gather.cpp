// gather.cpp: columns of a table of numbers, for forge-inversion's device
// sweeps. Numerics only: no file I/O, no ngspice, no policy. Registers:
//
//   forgenum::gather ROWS INDICES SCALE
//       -> {SCALE*ROWS[0][INDICES[0]] SCALE*ROWS[0][INDICES[1]] ...
//           SCALE*ROWS[1][INDICES[0]] ...}
//
// ROWS is a list of rows, each a list of numbers (a file of ngspice's
// wrdata, one line a row); INDICES the 0-based columns to take from every
// row, in the order given; SCALE a finite number. The result holds, row by
// row, the value at each index times SCALE: with the indices of the same
// quantity in the blocks of a row, the quantity in the order rows x blocks.
// Only the values taken are read, each with Tcl_GetDoubleFromObj.
//
// Errors return TCL_ERROR with -errorcode {FORGE NUM KIND}, KIND one of
// ARGS (argument count), VALUE (a row that is not a list, an index that is
// not an integer of 0 or more, SCALE or a value taken that is not a finite
// number; the message names row and column, both 0-based), COUNT (an index
// past the end of a row; the message names the row and its length),
// INTERNAL (any other C++ exception).
#include "forgenum.h"

#include <string>
#include <vector>

namespace {

using namespace forgenum;

int GatherBody(Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    const std::string cmd = "forgenum::gather";
    if (objc != 4) WrongArgs(interp, 1, objv, "ROWS INDICES SCALE");
    int nr = 0, ni = 0;
    Tcl_Obj **rows = nullptr, **idx = nullptr;
    if (Tcl_ListObjGetElements(nullptr, objv[1], &nr, &rows) != TCL_OK) {
        throw NumError("VALUE", cmd + ": ROWS is not a valid Tcl list");
    }
    if (Tcl_ListObjGetElements(nullptr, objv[2], &ni, &idx) != TCL_OK) {
        throw NumError("VALUE", cmd + ": INDICES is not a valid Tcl list");
    }
    std::vector<int> col(ni);
    for (int m = 0; m < ni; ++m) {
        if (Tcl_GetIntFromObj(nullptr, idx[m], &col[m]) != TCL_OK || col[m] < 0) {
            throw NumError("VALUE", cmd + ": INDICES index " + std::to_string(m) +
                                        " is not an integer of 0 or more: \"" +
                                        Tcl_GetString(idx[m]) + "\"");
        }
    }
    const double scale = GetFinite(objv[3], cmd + ": SCALE");
    // the result list holds a reference while it is filled: an error frees it
    struct Held {
        Tcl_Obj *obj;
        ~Held() { Tcl_DecrRefCount(obj); }
    } res{Tcl_NewListObj(0, nullptr)};
    Tcl_IncrRefCount(res.obj);
    for (int r = 0; r < nr; ++r) {
        int nc = 0;
        Tcl_Obj **el = nullptr;
        if (Tcl_ListObjGetElements(nullptr, rows[r], &nc, &el) != TCL_OK) {
            throw NumError("VALUE", cmd + ": ROWS row " + std::to_string(r) + " is not a valid Tcl list");
        }
        for (int m = 0; m < ni; ++m) {
            if (col[m] >= nc) {
                throw NumError("COUNT", cmd + ": ROWS row " + std::to_string(r) + " has " +
                                            std::to_string(nc) + " values; column " +
                                            std::to_string(col[m]) + " is past its end");
            }
            double v = 0.0;
            if (Tcl_GetDoubleFromObj(nullptr, el[col[m]], &v) != TCL_OK || !std::isfinite(v) ||
                !std::isfinite(scale * v)) {
                throw NumError("VALUE", cmd + ": ROWS row " + std::to_string(r) + " column " +
                                            std::to_string(col[m]) + " is not a finite number: \"" +
                                            Tcl_GetString(el[col[m]]) + "\"");
            }
            Tcl_ListObjAppendElement(nullptr, res.obj, Tcl_NewDoubleObj(scale * v));
        }
    }
    Tcl_SetObjResult(interp, res.obj);
    return TCL_OK;
}

int GatherCmd(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        return GatherBody(interp, objc, objv);
    } catch (const NumError &e) {
        return Fail(interp, e.kind, e.what());
    } catch (const std::exception &e) {
        return Fail(interp, "INTERNAL", std::string("forgenum::gather: internal error: ") + e.what());
    } catch (...) {
        return Fail(interp, "INTERNAL", "forgenum::gather: internal error");
    }
}

}  // namespace

int Forgenum_GatherInit(Tcl_Interp *interp)
{
    if (Tcl_CreateObjCommand(interp, "::forgenum::gather", GatherCmd, nullptr, nullptr) == nullptr) {
        return TCL_ERROR;
    }
    return TCL_OK;
}
