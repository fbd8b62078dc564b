* a header that names no devices
*
* mc  --- Process Monte Carlo models
.lib mc
.endl mc
