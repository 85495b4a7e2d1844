* Whole-converter options: KLU, and the XSPICE truncation tolerance (which XSPICE otherwise forces to 1)
.options klu xtrtol=10 reltol=1e-3
