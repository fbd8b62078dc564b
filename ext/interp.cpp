// placeholder: registers no commands yet.
#include "forgenum.h"
int Forgenum_InterpInit(Tcl_Interp *) { return TCL_OK; }
