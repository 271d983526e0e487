* Empty model library section for made-up cells
.lib tt
.endl tt
