// forgenum: numerics only (interpolation, Levenberg-Marquardt, charge-based
// model evaluation, columns of a table of numbers). No file I/O, no ngspice,
// no policy.
#ifndef FORGENUM_H
#define FORGENUM_H
#include <tcl.h>

#include <cmath>
#include <stdexcept>
#include <string>

extern "C" int Forgenum_Init(Tcl_Interp *interp);
int Forgenum_InterpInit(Tcl_Interp *interp);   // interp.cpp
int Forgenum_FitInit(Tcl_Interp *interp);      // fit.cpp
int Forgenum_GatherInit(Tcl_Interp *interp);   // gather.cpp

// The Tcl boundary shared by every command: one exception type whose kind
// becomes the errorcode {FORGE NUM KIND}, and the argument readers.
namespace forgenum {

struct NumError : std::runtime_error {
    std::string kind;
    NumError(const std::string &k, const std::string &m) : std::runtime_error(m), kind(k) {}
};

// Set the result and the errorcode {FORGE NUM KIND}; returns TCL_ERROR.
inline int Fail(Tcl_Interp *interp, const std::string &kind, const std::string &msg)
{
    Tcl_SetObjResult(interp, Tcl_NewStringObj(msg.c_str(), -1));
    Tcl_SetErrorCode(interp, "FORGE", "NUM", kind.c_str(), nullptr);
    return TCL_ERROR;
}

// Raise the message that Tcl_WrongNumArgs builds, with errorcode ARGS.
[[noreturn]] inline void WrongArgs(Tcl_Interp *interp, int objc, Tcl_Obj *const objv[], const char *msg)
{
    Tcl_WrongNumArgs(interp, objc, objv, msg);
    std::string m = Tcl_GetStringResult(interp);
    Tcl_ResetResult(interp);
    throw NumError("ARGS", m);
}

// Tcl_GetIndexFromObj with our errorcode and the command name in front.
inline int GetIndex(Tcl_Interp *interp, Tcl_Obj *obj, const char *const *table, const char *what,
                    const std::string &cmd, const char *kind)
{
    int idx = 0;
    if (Tcl_GetIndexFromObj(interp, obj, table, what, 0, &idx) != TCL_OK) {
        std::string m = Tcl_GetStringResult(interp);
        Tcl_ResetResult(interp);
        throw NumError(kind, cmd + ": " + m);
    }
    return idx;
}

// A finite double, or NumError VALUE naming what it is.
inline double GetFinite(Tcl_Obj *obj, const std::string &what)
{
    double v = 0.0;
    if (Tcl_GetDoubleFromObj(nullptr, obj, &v) != TCL_OK || !std::isfinite(v)) {
        throw NumError("VALUE", what + " is not a finite number: \"" +
                                    std::string(Tcl_GetString(obj)) + "\"");
    }
    return v;
}

}  // namespace forgenum

#endif
