* PATCH shunt

.subckt patch_shunt GATE VDD VSS

* fingers
* 40 fingers of 62.5 um at L = 0.45 um make the 2,500 um shunt
XF1 D1 GATE S1 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF2 D2 GATE S2 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF3 D3 GATE S3 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF4 D4 GATE S4 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF5 D5 GATE S5 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF6 D6 GATE S6 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF7 D7 GATE S7 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF8 D8 GATE S8 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF9 D9 GATE S9 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF10 D10 GATE S10 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF11 D11 GATE S11 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF12 D12 GATE S12 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF13 D13 GATE S13 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF14 D14 GATE S14 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF15 D15 GATE S15 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF16 D16 GATE S16 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF17 D17 GATE S17 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF18 D18 GATE S18 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF19 D19 GATE S19 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF20 D20 GATE S20 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF21 D21 GATE S21 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF22 D22 GATE S22 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF23 D23 GATE S23 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF24 D24 GATE S24 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF25 D25 GATE S25 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF26 D26 GATE S26 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF27 D27 GATE S27 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF28 D28 GATE S28 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF29 D29 GATE S29 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF30 D30 GATE S30 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF31 D31 GATE S31 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF32 D32 GATE S32 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF33 D33 GATE S33 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF34 D34 GATE S34 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF35 D35 GATE S35 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF36 D36 GATE S36 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF37 D37 GATE S37 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF38 D38 GATE S38 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF39 D39 GATE S39 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10
XF40 D40 GATE S40 VSS sg13_hv_nmos w=62.5u l=0.45u ng=10

* finger straps
RRD1 TD1 D1 0.1 tc1=3.53e-3
RRS1 S1 TS1 0.1 tc1=3.53e-3
RRD2 TD2 D2 0.1 tc1=3.53e-3
RRS2 S2 TS2 0.1 tc1=3.53e-3
RRD3 TD3 D3 0.1 tc1=3.53e-3
RRS3 S3 TS3 0.1 tc1=3.53e-3
RRD4 TD4 D4 0.1 tc1=3.53e-3
RRS4 S4 TS4 0.1 tc1=3.53e-3
RRD5 TD5 D5 0.1 tc1=3.53e-3
RRS5 S5 TS5 0.1 tc1=3.53e-3
RRD6 TD6 D6 0.1 tc1=3.53e-3
RRS6 S6 TS6 0.1 tc1=3.53e-3
RRD7 TD7 D7 0.1 tc1=3.53e-3
RRS7 S7 TS7 0.1 tc1=3.53e-3
RRD8 TD8 D8 0.1 tc1=3.53e-3
RRS8 S8 TS8 0.1 tc1=3.53e-3
RRD9 TD9 D9 0.1 tc1=3.53e-3
RRS9 S9 TS9 0.1 tc1=3.53e-3
RRD10 TD10 D10 0.1 tc1=3.53e-3
RRS10 S10 TS10 0.1 tc1=3.53e-3
RRD11 TD11 D11 0.1 tc1=3.53e-3
RRS11 S11 TS11 0.1 tc1=3.53e-3
RRD12 TD12 D12 0.1 tc1=3.53e-3
RRS12 S12 TS12 0.1 tc1=3.53e-3
RRD13 TD13 D13 0.1 tc1=3.53e-3
RRS13 S13 TS13 0.1 tc1=3.53e-3
RRD14 TD14 D14 0.1 tc1=3.53e-3
RRS14 S14 TS14 0.1 tc1=3.53e-3
RRD15 TD15 D15 0.1 tc1=3.53e-3
RRS15 S15 TS15 0.1 tc1=3.53e-3
RRD16 TD16 D16 0.1 tc1=3.53e-3
RRS16 S16 TS16 0.1 tc1=3.53e-3
RRD17 TD17 D17 0.1 tc1=3.53e-3
RRS17 S17 TS17 0.1 tc1=3.53e-3
RRD18 TD18 D18 0.1 tc1=3.53e-3
RRS18 S18 TS18 0.1 tc1=3.53e-3
RRD19 TD19 D19 0.1 tc1=3.53e-3
RRS19 S19 TS19 0.1 tc1=3.53e-3
RRD20 TD20 D20 0.1 tc1=3.53e-3
RRS20 S20 TS20 0.1 tc1=3.53e-3
RRD21 TD21 D21 0.1 tc1=3.53e-3
RRS21 S21 TS21 0.1 tc1=3.53e-3
RRD22 TD22 D22 0.1 tc1=3.53e-3
RRS22 S22 TS22 0.1 tc1=3.53e-3
RRD23 TD23 D23 0.1 tc1=3.53e-3
RRS23 S23 TS23 0.1 tc1=3.53e-3
RRD24 TD24 D24 0.1 tc1=3.53e-3
RRS24 S24 TS24 0.1 tc1=3.53e-3
RRD25 TD25 D25 0.1 tc1=3.53e-3
RRS25 S25 TS25 0.1 tc1=3.53e-3
RRD26 TD26 D26 0.1 tc1=3.53e-3
RRS26 S26 TS26 0.1 tc1=3.53e-3
RRD27 TD27 D27 0.1 tc1=3.53e-3
RRS27 S27 TS27 0.1 tc1=3.53e-3
RRD28 TD28 D28 0.1 tc1=3.53e-3
RRS28 S28 TS28 0.1 tc1=3.53e-3
RRD29 TD29 D29 0.1 tc1=3.53e-3
RRS29 S29 TS29 0.1 tc1=3.53e-3
RRD30 TD30 D30 0.1 tc1=3.53e-3
RRS30 S30 TS30 0.1 tc1=3.53e-3
RRD31 TD31 D31 0.1 tc1=3.53e-3
RRS31 S31 TS31 0.1 tc1=3.53e-3
RRD32 TD32 D32 0.1 tc1=3.53e-3
RRS32 S32 TS32 0.1 tc1=3.53e-3
RRD33 TD33 D33 0.1 tc1=3.53e-3
RRS33 S33 TS33 0.1 tc1=3.53e-3
RRD34 TD34 D34 0.1 tc1=3.53e-3
RRS34 S34 TS34 0.1 tc1=3.53e-3
RRD35 TD35 D35 0.1 tc1=3.53e-3
RRS35 S35 TS35 0.1 tc1=3.53e-3
RRD36 TD36 D36 0.1 tc1=3.53e-3
RRS36 S36 TS36 0.1 tc1=3.53e-3
RRD37 TD37 D37 0.1 tc1=3.53e-3
RRS37 S37 TS37 0.1 tc1=3.53e-3
RRD38 TD38 D38 0.1 tc1=3.53e-3
RRS38 S38 TS38 0.1 tc1=3.53e-3
RRD39 TD39 D39 0.1 tc1=3.53e-3
RRS39 S39 TS39 0.1 tc1=3.53e-3
RRD40 TD40 D40 0.1 tc1=3.53e-3
RRS40 S40 TS40 0.1 tc1=3.53e-3

* bus ladders, fed between fingers 20 and 21
RBD1 TD1 TD2 0.008 tc1=3.53e-3
RBS1 TS1 TS2 0.013 tc1=3.53e-3
RBD2 TD2 TD3 0.008 tc1=3.53e-3
RBS2 TS2 TS3 0.013 tc1=3.53e-3
RBD3 TD3 TD4 0.008 tc1=3.53e-3
RBS3 TS3 TS4 0.013 tc1=3.53e-3
RBD4 TD4 TD5 0.008 tc1=3.53e-3
RBS4 TS4 TS5 0.013 tc1=3.53e-3
RBD5 TD5 TD6 0.008 tc1=3.53e-3
RBS5 TS5 TS6 0.013 tc1=3.53e-3
RBD6 TD6 TD7 0.008 tc1=3.53e-3
RBS6 TS6 TS7 0.013 tc1=3.53e-3
RBD7 TD7 TD8 0.008 tc1=3.53e-3
RBS7 TS7 TS8 0.013 tc1=3.53e-3
RBD8 TD8 TD9 0.008 tc1=3.53e-3
RBS8 TS8 TS9 0.013 tc1=3.53e-3
RBD9 TD9 TD10 0.008 tc1=3.53e-3
RBS9 TS9 TS10 0.013 tc1=3.53e-3
RBD10 TD10 TD11 0.008 tc1=3.53e-3
RBS10 TS10 TS11 0.013 tc1=3.53e-3
RBD11 TD11 TD12 0.008 tc1=3.53e-3
RBS11 TS11 TS12 0.013 tc1=3.53e-3
RBD12 TD12 TD13 0.008 tc1=3.53e-3
RBS12 TS12 TS13 0.013 tc1=3.53e-3
RBD13 TD13 TD14 0.008 tc1=3.53e-3
RBS13 TS13 TS14 0.013 tc1=3.53e-3
RBD14 TD14 TD15 0.008 tc1=3.53e-3
RBS14 TS14 TS15 0.013 tc1=3.53e-3
RBD15 TD15 TD16 0.008 tc1=3.53e-3
RBS15 TS15 TS16 0.013 tc1=3.53e-3
RBD16 TD16 TD17 0.008 tc1=3.53e-3
RBS16 TS16 TS17 0.013 tc1=3.53e-3
RBD17 TD17 TD18 0.008 tc1=3.53e-3
RBS17 TS17 TS18 0.013 tc1=3.53e-3
RBD18 TD18 TD19 0.008 tc1=3.53e-3
RBS18 TS18 TS19 0.013 tc1=3.53e-3
RBD19 TD19 TD20 0.008 tc1=3.53e-3
RBS19 TS19 TS20 0.013 tc1=3.53e-3
RBD21 TD21 TD22 0.008 tc1=3.53e-3
RBS21 TS21 TS22 0.013 tc1=3.53e-3
RBD22 TD22 TD23 0.008 tc1=3.53e-3
RBS22 TS22 TS23 0.013 tc1=3.53e-3
RBD23 TD23 TD24 0.008 tc1=3.53e-3
RBS23 TS23 TS24 0.013 tc1=3.53e-3
RBD24 TD24 TD25 0.008 tc1=3.53e-3
RBS24 TS24 TS25 0.013 tc1=3.53e-3
RBD25 TD25 TD26 0.008 tc1=3.53e-3
RBS25 TS25 TS26 0.013 tc1=3.53e-3
RBD26 TD26 TD27 0.008 tc1=3.53e-3
RBS26 TS26 TS27 0.013 tc1=3.53e-3
RBD27 TD27 TD28 0.008 tc1=3.53e-3
RBS27 TS27 TS28 0.013 tc1=3.53e-3
RBD28 TD28 TD29 0.008 tc1=3.53e-3
RBS28 TS28 TS29 0.013 tc1=3.53e-3
RBD29 TD29 TD30 0.008 tc1=3.53e-3
RBS29 TS29 TS30 0.013 tc1=3.53e-3
RBD30 TD30 TD31 0.008 tc1=3.53e-3
RBS30 TS30 TS31 0.013 tc1=3.53e-3
RBD31 TD31 TD32 0.008 tc1=3.53e-3
RBS31 TS31 TS32 0.013 tc1=3.53e-3
RBD32 TD32 TD33 0.008 tc1=3.53e-3
RBS32 TS32 TS33 0.013 tc1=3.53e-3
RBD33 TD33 TD34 0.008 tc1=3.53e-3
RBS33 TS33 TS34 0.013 tc1=3.53e-3
RBD34 TD34 TD35 0.008 tc1=3.53e-3
RBS34 TS34 TS35 0.013 tc1=3.53e-3
RBD35 TD35 TD36 0.008 tc1=3.53e-3
RBS35 TS35 TS36 0.013 tc1=3.53e-3
RBD36 TD36 TD37 0.008 tc1=3.53e-3
RBS36 TS36 TS37 0.013 tc1=3.53e-3
RBD37 TD37 TD38 0.008 tc1=3.53e-3
RBS37 TS37 TS38 0.013 tc1=3.53e-3
RBD38 TD38 TD39 0.008 tc1=3.53e-3
RBS38 TS38 TS39 0.013 tc1=3.53e-3
RBD39 TD39 TD40 0.008 tc1=3.53e-3
RBS39 TS39 TS40 0.013 tc1=3.53e-3
RPD1 VDD TD20 0.008 tc1=3.53e-3
RPD2 VDD TD21 0.008 tc1=3.53e-3
RPS1 TS20 VSS 0.013 tc1=3.53e-3
RPS2 TS21 VSS 0.013 tc1=3.53e-3

.ends patch_shunt
