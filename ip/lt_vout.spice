* Lowtide output Vbe device

.subckt lt_vout vbe vss

* Q3, one unit
* One unit at the core current gives the Vbe that the PTAT drop across R2 cancels.
XQ3 vss vss vbe sky130_fd_pr__pnp_05v5_W0p68L0p68

.ends lt_vout
