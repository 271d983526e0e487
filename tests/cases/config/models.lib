* Stand-in model library, only checked for existence
.lib tt
.endl tt
