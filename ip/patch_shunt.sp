* PATCH shunt

.subckt patch_shunt GATE VDD VSS

* fingers
* 40 x 62.5 um at L = 0.45 um make the 2,500 um shunt. Two gates of 31.25 um per finger put
* the source on both outer strips and the drain in the middle, so the 40 fingers sit in one
* row at a 2.4 um pitch. Each finger is its own instance, so the benches read its current by
* name. The straps and spines come from the drawn layout's extraction.
XF1 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF2 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF3 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF4 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF5 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF6 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF7 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF8 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF9 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF10 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF11 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF12 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF13 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF14 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF15 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF16 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF17 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF18 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF19 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF20 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF21 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF22 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF23 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF24 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF25 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF26 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF27 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF28 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF29 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF30 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF31 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF32 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF33 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF34 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF35 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF36 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF37 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF38 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF39 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF40 VDD GATE VSS VSS sg13_hv_nmos w=62.5u l=0.45u ng=2

.ends patch_shunt
