// placeholder: registers no commands yet.
#include "forgenum.h"
int Forgenum_FitInit(Tcl_Interp *) { return TCL_OK; }
