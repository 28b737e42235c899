* PATCH shunt

.subckt patch_shunt GATE VDD VSS

* fingers
* 40 x 62.5 um at L = 0.45 um make the 2,500 um shunt. Two gates of 31.25 um per finger put
* the source on both outer strips and the drain in the middle, so the 40 fingers sit in one
* row at a 2.4 um pitch, about 96 um by 31 um of active.
XF1 D1 GATE S1 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF2 D2 GATE S2 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF3 D3 GATE S3 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF4 D4 GATE S4 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF5 D5 GATE S5 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF6 D6 GATE S6 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF7 D7 GATE S7 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF8 D8 GATE S8 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF9 D9 GATE S9 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF10 D10 GATE S10 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF11 D11 GATE S11 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF12 D12 GATE S12 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF13 D13 GATE S13 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF14 D14 GATE S14 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF15 D15 GATE S15 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF16 D16 GATE S16 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF17 D17 GATE S17 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF18 D18 GATE S18 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF19 D19 GATE S19 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF20 D20 GATE S20 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF21 D21 GATE S21 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF22 D22 GATE S22 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF23 D23 GATE S23 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF24 D24 GATE S24 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF25 D25 GATE S25 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF26 D26 GATE S26 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF27 D27 GATE S27 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF28 D28 GATE S28 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF29 D29 GATE S29 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF30 D30 GATE S30 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF31 D31 GATE S31 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF32 D32 GATE S32 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF33 D33 GATE S33 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF34 D34 GATE S34 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF35 D35 GATE S35 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF36 D36 GATE S36 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF37 D37 GATE S37 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF38 D38 GATE S38 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF39 D39 GATE S39 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2
XF40 D40 GATE S40 VSS sg13_hv_nmos w=62.5u l=0.45u ng=2

* drain straps
* one 31.25 um strip per finger, Metal1 to Metal5 0.3 um wide on 92 contacts and one via
* column per level, then a 2 um square run-out of Metal2 to Metal5 into the spine. The value
* is the mean drop for current spread evenly along the strip, which is a third of its 1.9 Ohm
* end to end, plus the contacts and vias.
RRD1 TD1 D1 1.07 tc1=3.53e-3
RRD2 TD2 D2 1.07 tc1=3.53e-3
RRD3 TD3 D3 1.07 tc1=3.53e-3
RRD4 TD4 D4 1.07 tc1=3.53e-3
RRD5 TD5 D5 1.07 tc1=3.53e-3
RRD6 TD6 D6 1.07 tc1=3.53e-3
RRD7 TD7 D7 1.07 tc1=3.53e-3
RRD8 TD8 D8 1.07 tc1=3.53e-3
RRD9 TD9 D9 1.07 tc1=3.53e-3
RRD10 TD10 D10 1.07 tc1=3.53e-3
RRD11 TD11 D11 1.07 tc1=3.53e-3
RRD12 TD12 D12 1.07 tc1=3.53e-3
RRD13 TD13 D13 1.07 tc1=3.53e-3
RRD14 TD14 D14 1.07 tc1=3.53e-3
RRD15 TD15 D15 1.07 tc1=3.53e-3
RRD16 TD16 D16 1.07 tc1=3.53e-3
RRD17 TD17 D17 1.07 tc1=3.53e-3
RRD18 TD18 D18 1.07 tc1=3.53e-3
RRD19 TD19 D19 1.07 tc1=3.53e-3
RRD20 TD20 D20 1.07 tc1=3.53e-3
RRD21 TD21 D21 1.07 tc1=3.53e-3
RRD22 TD22 D22 1.07 tc1=3.53e-3
RRD23 TD23 D23 1.07 tc1=3.53e-3
RRD24 TD24 D24 1.07 tc1=3.53e-3
RRD25 TD25 D25 1.07 tc1=3.53e-3
RRD26 TD26 D26 1.07 tc1=3.53e-3
RRD27 TD27 D27 1.07 tc1=3.53e-3
RRD28 TD28 D28 1.07 tc1=3.53e-3
RRD29 TD29 D29 1.07 tc1=3.53e-3
RRD30 TD30 D30 1.07 tc1=3.53e-3
RRD31 TD31 D31 1.07 tc1=3.53e-3
RRD32 TD32 D32 1.07 tc1=3.53e-3
RRD33 TD33 D33 1.07 tc1=3.53e-3
RRD34 TD34 D34 1.07 tc1=3.53e-3
RRD35 TD35 D35 1.07 tc1=3.53e-3
RRD36 TD36 D36 1.07 tc1=3.53e-3
RRD37 TD37 D37 1.07 tc1=3.53e-3
RRD38 TD38 D38 1.07 tc1=3.53e-3
RRD39 TD39 D39 1.07 tc1=3.53e-3
RRD40 TD40 D40 1.07 tc1=3.53e-3

* source straps
* the same stack on the two outer strips of each finger, run out to the opposite spine
RRS1 S1 TS1 0.546 tc1=3.53e-3
RRS2 S2 TS2 0.546 tc1=3.53e-3
RRS3 S3 TS3 0.546 tc1=3.53e-3
RRS4 S4 TS4 0.546 tc1=3.53e-3
RRS5 S5 TS5 0.546 tc1=3.53e-3
RRS6 S6 TS6 0.546 tc1=3.53e-3
RRS7 S7 TS7 0.546 tc1=3.53e-3
RRS8 S8 TS8 0.546 tc1=3.53e-3
RRS9 S9 TS9 0.546 tc1=3.53e-3
RRS10 S10 TS10 0.546 tc1=3.53e-3
RRS11 S11 TS11 0.546 tc1=3.53e-3
RRS12 S12 TS12 0.546 tc1=3.53e-3
RRS13 S13 TS13 0.546 tc1=3.53e-3
RRS14 S14 TS14 0.546 tc1=3.53e-3
RRS15 S15 TS15 0.546 tc1=3.53e-3
RRS16 S16 TS16 0.546 tc1=3.53e-3
RRS17 S17 TS17 0.546 tc1=3.53e-3
RRS18 S18 TS18 0.546 tc1=3.53e-3
RRS19 S19 TS19 0.546 tc1=3.53e-3
RRS20 S20 TS20 0.546 tc1=3.53e-3
RRS21 S21 TS21 0.546 tc1=3.53e-3
RRS22 S22 TS22 0.546 tc1=3.53e-3
RRS23 S23 TS23 0.546 tc1=3.53e-3
RRS24 S24 TS24 0.546 tc1=3.53e-3
RRS25 S25 TS25 0.546 tc1=3.53e-3
RRS26 S26 TS26 0.546 tc1=3.53e-3
RRS27 S27 TS27 0.546 tc1=3.53e-3
RRS28 S28 TS28 0.546 tc1=3.53e-3
RRS29 S29 TS29 0.546 tc1=3.53e-3
RRS30 S30 TS30 0.546 tc1=3.53e-3
RRS31 S31 TS31 0.546 tc1=3.53e-3
RRS32 S32 TS32 0.546 tc1=3.53e-3
RRS33 S33 TS33 0.546 tc1=3.53e-3
RRS34 S34 TS34 0.546 tc1=3.53e-3
RRS35 S35 TS35 0.546 tc1=3.53e-3
RRS36 S36 TS36 0.546 tc1=3.53e-3
RRS37 S37 TS37 0.546 tc1=3.53e-3
RRS38 S38 TS38 0.546 tc1=3.53e-3
RRS39 S39 TS39 0.546 tc1=3.53e-3
RRS40 S40 TS40 0.546 tc1=3.53e-3

* drain spine
* Metal2 to TopMetal2 stacked, 10 um wide along the row, 2.4 um per finger
RBD1 TD1 TD2 1.25m tc1=3.53e-3
RBD2 TD2 TD3 1.25m tc1=3.53e-3
RBD3 TD3 TD4 1.25m tc1=3.53e-3
RBD4 TD4 TD5 1.25m tc1=3.53e-3
RBD5 TD5 TD6 1.25m tc1=3.53e-3
RBD6 TD6 TD7 1.25m tc1=3.53e-3
RBD7 TD7 TD8 1.25m tc1=3.53e-3
RBD8 TD8 TD9 1.25m tc1=3.53e-3
RBD9 TD9 TD10 1.25m tc1=3.53e-3
RBD10 TD10 TD11 1.25m tc1=3.53e-3
RBD11 TD11 TD12 1.25m tc1=3.53e-3
RBD12 TD12 TD13 1.25m tc1=3.53e-3
RBD13 TD13 TD14 1.25m tc1=3.53e-3
RBD14 TD14 TD15 1.25m tc1=3.53e-3
RBD15 TD15 TD16 1.25m tc1=3.53e-3
RBD16 TD16 TD17 1.25m tc1=3.53e-3
RBD17 TD17 TD18 1.25m tc1=3.53e-3
RBD18 TD18 TD19 1.25m tc1=3.53e-3
RBD19 TD19 TD20 1.25m tc1=3.53e-3
RBD21 TD21 TD22 1.25m tc1=3.53e-3
RBD22 TD22 TD23 1.25m tc1=3.53e-3
RBD23 TD23 TD24 1.25m tc1=3.53e-3
RBD24 TD24 TD25 1.25m tc1=3.53e-3
RBD25 TD25 TD26 1.25m tc1=3.53e-3
RBD26 TD26 TD27 1.25m tc1=3.53e-3
RBD27 TD27 TD28 1.25m tc1=3.53e-3
RBD28 TD28 TD29 1.25m tc1=3.53e-3
RBD29 TD29 TD30 1.25m tc1=3.53e-3
RBD30 TD30 TD31 1.25m tc1=3.53e-3
RBD31 TD31 TD32 1.25m tc1=3.53e-3
RBD32 TD32 TD33 1.25m tc1=3.53e-3
RBD33 TD33 TD34 1.25m tc1=3.53e-3
RBD34 TD34 TD35 1.25m tc1=3.53e-3
RBD35 TD35 TD36 1.25m tc1=3.53e-3
RBD36 TD36 TD37 1.25m tc1=3.53e-3
RBD37 TD37 TD38 1.25m tc1=3.53e-3
RBD38 TD38 TD39 1.25m tc1=3.53e-3
RBD39 TD39 TD40 1.25m tc1=3.53e-3

* source spine
* the mirror image of the drain spine across the row
RBS1 TS1 TS2 1.25m tc1=3.53e-3
RBS2 TS2 TS3 1.25m tc1=3.53e-3
RBS3 TS3 TS4 1.25m tc1=3.53e-3
RBS4 TS4 TS5 1.25m tc1=3.53e-3
RBS5 TS5 TS6 1.25m tc1=3.53e-3
RBS6 TS6 TS7 1.25m tc1=3.53e-3
RBS7 TS7 TS8 1.25m tc1=3.53e-3
RBS8 TS8 TS9 1.25m tc1=3.53e-3
RBS9 TS9 TS10 1.25m tc1=3.53e-3
RBS10 TS10 TS11 1.25m tc1=3.53e-3
RBS11 TS11 TS12 1.25m tc1=3.53e-3
RBS12 TS12 TS13 1.25m tc1=3.53e-3
RBS13 TS13 TS14 1.25m tc1=3.53e-3
RBS14 TS14 TS15 1.25m tc1=3.53e-3
RBS15 TS15 TS16 1.25m tc1=3.53e-3
RBS16 TS16 TS17 1.25m tc1=3.53e-3
RBS17 TS17 TS18 1.25m tc1=3.53e-3
RBS18 TS18 TS19 1.25m tc1=3.53e-3
RBS19 TS19 TS20 1.25m tc1=3.53e-3
RBS21 TS21 TS22 1.25m tc1=3.53e-3
RBS22 TS22 TS23 1.25m tc1=3.53e-3
RBS23 TS23 TS24 1.25m tc1=3.53e-3
RBS24 TS24 TS25 1.25m tc1=3.53e-3
RBS25 TS25 TS26 1.25m tc1=3.53e-3
RBS26 TS26 TS27 1.25m tc1=3.53e-3
RBS27 TS27 TS28 1.25m tc1=3.53e-3
RBS28 TS28 TS29 1.25m tc1=3.53e-3
RBS29 TS29 TS30 1.25m tc1=3.53e-3
RBS30 TS30 TS31 1.25m tc1=3.53e-3
RBS31 TS31 TS32 1.25m tc1=3.53e-3
RBS32 TS32 TS33 1.25m tc1=3.53e-3
RBS33 TS33 TS34 1.25m tc1=3.53e-3
RBS34 TS34 TS35 1.25m tc1=3.53e-3
RBS35 TS35 TS36 1.25m tc1=3.53e-3
RBS36 TS36 TS37 1.25m tc1=3.53e-3
RBS37 TS37 TS38 1.25m tc1=3.53e-3
RBS38 TS38 TS39 1.25m tc1=3.53e-3
RBS39 TS39 TS40 1.25m tc1=3.53e-3

* pins
* VDD and VSS land on TopMetal2 at the middle of their spines, half a finger pitch from
* fingers 20 and 21
RPD1 VDD TD20 0.625m tc1=3.53e-3
RPD2 VDD TD21 0.625m tc1=3.53e-3
RPS1 TS20 VSS 0.625m tc1=3.53e-3
RPS2 TS21 VSS 0.625m tc1=3.53e-3

* wire load
* the drain and source strips face each other on five levels, about 12 fF per finger
XWBUS VDD VSS cparasitic c=500f

.ends patch_shunt
