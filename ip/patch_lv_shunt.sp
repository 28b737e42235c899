* PATCH_LV shunt

.subckt patch_lv_shunt GATE VDD VSS

* fingers
* 22 x 62.5 um at L = 0.13 um make a 1,375 um shunt, which holds the 2 kV zap to 1.90 V and the
* -2 kV zap to -1.35 V at slow_hot. A wider shunt lowers the unpowered zap but not the first
* nanosecond of the powered zap, near 1.87 V at fast_cold, and it leaks about 0.22 uA a finger
* at fast_hot. L is the kit's shortest, since a longer lv channel leaks no less. Two gates of
* 31.25 um a finger keep the 3.3 V shunt's strips, from which the straps below are estimated.
* Each finger is its own instance, so the benches read its current by name, and
* benches/lv_fingers.inc holds their count.
XF1 D1 GATE S1 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF2 D2 GATE S2 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF3 D3 GATE S3 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF4 D4 GATE S4 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF5 D5 GATE S5 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF6 D6 GATE S6 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF7 D7 GATE S7 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF8 D8 GATE S8 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF9 D9 GATE S9 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF10 D10 GATE S10 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF11 D11 GATE S11 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF12 D12 GATE S12 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF13 D13 GATE S13 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF14 D14 GATE S14 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF15 D15 GATE S15 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF16 D16 GATE S16 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF17 D17 GATE S17 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF18 D18 GATE S18 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF19 D19 GATE S19 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF20 D20 GATE S20 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF21 D21 GATE S21 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2
XF22 D22 GATE S22 VSS sg13_lv_nmos w=62.5u l=0.13u ng=2

* drain straps
* Estimated until the shunt is drawn, from the drawn 3.3 V shunt's extraction, whose fingers
* have the same two 31.25 um strips. Each is 0.65 Ohm of Metal2 to Metal5 strip and run-out
* and 0.40 Ohm of TopVia1 and TopVia2 at the finger's tap.
RRD1 TD1 D1 1.04 tc1=3.53e-3
RRD2 TD2 D2 1.04 tc1=3.53e-3
RRD3 TD3 D3 1.04 tc1=3.53e-3
RRD4 TD4 D4 1.04 tc1=3.53e-3
RRD5 TD5 D5 1.04 tc1=3.53e-3
RRD6 TD6 D6 1.04 tc1=3.53e-3
RRD7 TD7 D7 1.04 tc1=3.53e-3
RRD8 TD8 D8 1.04 tc1=3.53e-3
RRD9 TD9 D9 1.04 tc1=3.53e-3
RRD10 TD10 D10 1.04 tc1=3.53e-3
RRD11 TD11 D11 1.04 tc1=3.53e-3
RRD12 TD12 D12 1.04 tc1=3.53e-3
RRD13 TD13 D13 1.04 tc1=3.53e-3
RRD14 TD14 D14 1.04 tc1=3.53e-3
RRD15 TD15 D15 1.04 tc1=3.53e-3
RRD16 TD16 D16 1.04 tc1=3.53e-3
RRD17 TD17 D17 1.04 tc1=3.53e-3
RRD18 TD18 D18 1.04 tc1=3.53e-3
RRD19 TD19 D19 1.04 tc1=3.53e-3
RRD20 TD20 D20 1.04 tc1=3.53e-3
RRD21 TD21 D21 1.04 tc1=3.53e-3
RRD22 TD22 D22 1.04 tc1=3.53e-3

* source straps
* the two outer strips of a finger in parallel, 0.45 Ohm in the same extraction, and the
* same tap vias
RRS1 S1 TS1 0.85 tc1=3.53e-3
RRS2 S2 TS2 0.85 tc1=3.53e-3
RRS3 S3 TS3 0.85 tc1=3.53e-3
RRS4 S4 TS4 0.85 tc1=3.53e-3
RRS5 S5 TS5 0.85 tc1=3.53e-3
RRS6 S6 TS6 0.85 tc1=3.53e-3
RRS7 S7 TS7 0.85 tc1=3.53e-3
RRS8 S8 TS8 0.85 tc1=3.53e-3
RRS9 S9 TS9 0.85 tc1=3.53e-3
RRS10 S10 TS10 0.85 tc1=3.53e-3
RRS11 S11 TS11 0.85 tc1=3.53e-3
RRS12 S12 TS12 0.85 tc1=3.53e-3
RRS13 S13 TS13 0.85 tc1=3.53e-3
RRS14 S14 TS14 0.85 tc1=3.53e-3
RRS15 S15 TS15 0.85 tc1=3.53e-3
RRS16 S16 TS16 0.85 tc1=3.53e-3
RRS17 S17 TS17 0.85 tc1=3.53e-3
RRS18 S18 TS18 0.85 tc1=3.53e-3
RRS19 S19 TS19 0.85 tc1=3.53e-3
RRS20 S20 TS20 0.85 tc1=3.53e-3
RRS21 S21 TS21 0.85 tc1=3.53e-3
RRS22 S22 TS22 0.85 tc1=3.53e-3

* drain spine
* Fed between fingers 11 and 12, so fingers k and 23 - k see the same bus. With the
* straps above, a segment of 2.75 mOhm a finger pitch gives this ladder the drawn 3.3 V
* shunt's 35.2 mOhm of drain and 30.4 mOhm of source bus over its 40 fingers, and strips of
* the same widths need about the same 2.4 um pitch at L = 0.13 um. Over 22 fingers that
* comes to 52 mOhm of drain and 44 mOhm of source bus at 27 C, as the whole shunt sees it.
RBD1 TD1 TD2 2.75m tc1=3.53e-3
RBD2 TD2 TD3 2.75m tc1=3.53e-3
RBD3 TD3 TD4 2.75m tc1=3.53e-3
RBD4 TD4 TD5 2.75m tc1=3.53e-3
RBD5 TD5 TD6 2.75m tc1=3.53e-3
RBD6 TD6 TD7 2.75m tc1=3.53e-3
RBD7 TD7 TD8 2.75m tc1=3.53e-3
RBD8 TD8 TD9 2.75m tc1=3.53e-3
RBD9 TD9 TD10 2.75m tc1=3.53e-3
RBD10 TD10 TD11 2.75m tc1=3.53e-3
RBD12 TD12 TD13 2.75m tc1=3.53e-3
RBD13 TD13 TD14 2.75m tc1=3.53e-3
RBD14 TD14 TD15 2.75m tc1=3.53e-3
RBD15 TD15 TD16 2.75m tc1=3.53e-3
RBD16 TD16 TD17 2.75m tc1=3.53e-3
RBD17 TD17 TD18 2.75m tc1=3.53e-3
RBD18 TD18 TD19 2.75m tc1=3.53e-3
RBD19 TD19 TD20 2.75m tc1=3.53e-3
RBD20 TD20 TD21 2.75m tc1=3.53e-3
RBD21 TD21 TD22 2.75m tc1=3.53e-3
RPD1 VDD TD11 1.375m tc1=3.53e-3
RPD2 VDD TD12 1.375m tc1=3.53e-3

* source spine
* the mirror image of the drain spine across the row
RBS1 TS1 TS2 2.75m tc1=3.53e-3
RBS2 TS2 TS3 2.75m tc1=3.53e-3
RBS3 TS3 TS4 2.75m tc1=3.53e-3
RBS4 TS4 TS5 2.75m tc1=3.53e-3
RBS5 TS5 TS6 2.75m tc1=3.53e-3
RBS6 TS6 TS7 2.75m tc1=3.53e-3
RBS7 TS7 TS8 2.75m tc1=3.53e-3
RBS8 TS8 TS9 2.75m tc1=3.53e-3
RBS9 TS9 TS10 2.75m tc1=3.53e-3
RBS10 TS10 TS11 2.75m tc1=3.53e-3
RBS12 TS12 TS13 2.75m tc1=3.53e-3
RBS13 TS13 TS14 2.75m tc1=3.53e-3
RBS14 TS14 TS15 2.75m tc1=3.53e-3
RBS15 TS15 TS16 2.75m tc1=3.53e-3
RBS16 TS16 TS17 2.75m tc1=3.53e-3
RBS17 TS17 TS18 2.75m tc1=3.53e-3
RBS18 TS18 TS19 2.75m tc1=3.53e-3
RBS19 TS19 TS20 2.75m tc1=3.53e-3
RBS20 TS20 TS21 2.75m tc1=3.53e-3
RBS21 TS21 TS22 2.75m tc1=3.53e-3
RPS1 VSS TS11 1.375m tc1=3.53e-3
RPS2 VSS TS12 1.375m tc1=3.53e-3

* wire load
* the drawn 3.3 V shunt's wiring capacitance a finger in Magic's extraction, 46.5 fF from VDD
* to VSS, 4.9 fF from GATE to VSS and 2.1 fF from GATE to VDD
XWBUS VDD VSS cparasitic c=1023f
XWGATE GATE VSS cparasitic c=107.8f
XWGATEDRAIN GATE VDD cparasitic c=46.2f

.ends patch_lv_shunt
