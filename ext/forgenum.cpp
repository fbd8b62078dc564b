// forgenum: package entry point. Each source file registers its own commands.
#include "forgenum.h"

#define FORGENUM_VERSION "0.1"

extern "C" int Forgenum_Init(Tcl_Interp *interp)
{
    if (Tcl_InitStubs(interp, "8.6", 0) == nullptr) {
        return TCL_ERROR;
    }
    Tcl_Eval(interp, "namespace eval ::forgenum {}");
    if (Forgenum_InterpInit(interp) != TCL_OK) return TCL_ERROR;
    if (Forgenum_FitInit(interp) != TCL_OK) return TCL_ERROR;
    if (Forgenum_GatherInit(interp) != TCL_OK) return TCL_ERROR;
    return Tcl_PkgProvide(interp, "forgenum", FORGENUM_VERSION);
}
