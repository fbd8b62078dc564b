// forgenum: numerics only (interpolation, Levenberg-Marquardt, charge-based
// model evaluation). No file I/O, no ngspice, no policy.
#ifndef FORGENUM_H
#define FORGENUM_H
#include <tcl.h>

extern "C" int Forgenum_Init(Tcl_Interp *interp);
int Forgenum_InterpInit(Tcl_Interp *interp);   // interp.cpp
int Forgenum_FitInit(Tcl_Interp *interp);      // fit.cpp

#endif
