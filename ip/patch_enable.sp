* PATCH enable gate

.subckt patch_enable EN DET VDD VSS

* detector hold
* With EN low a fast edge still fires the shunt, which holds the rail near 0.9 V, so
* the switch has under 1 V of gate drive. 20 um recharges 1.5 pF of DET in about
* 25 ns even then.
XS_EN DET EN VDD VDD sg13_hv_pmos w=20u l=0.45u ng=2

* EN zap keeper
* DET gates it, so it leaks at most tens of picoamps into a driven-low EN, yet lifts EN
* hard as soon as a zap opens the detector lag.
XPU EN DET VDD VDD sg13_hv_pmos w=1u l=0.45u

* EN pull-up
* A tester that releases EN on a powered rail leaves it low, and this stack lifts it to the
* latch below. It must draw at most 20 nA from a driver that holds EN low, yet lift about
* 1.1 pF within 1 ms at the slow corners, so its current may spread only a few times over
* the corners. Only a PMOS in strong inversion does that, with W/L near 1e-4. 250 devices
* of 0.3/10 um in series, the longest that the kit's models cover, give 17 nA at fast_cold
* and 8 nA at slow_hot into a low EN.
* The gates follow EN rather than VSS, so the stack is off and holds no channel charge once
* EN is high. With its gates on VSS its 3.7 pF of channel would have to fill through its own
* nanoamps after every power-up, and would draw that for about a millisecond.
XUP1 PULL1 GATE_PULL VDD VDD sg13_hv_pmos w=0.3u l=10u
XUP2 PULL2 GATE_PULL PULL1 VDD sg13_hv_pmos w=0.3u l=10u
XUP3 PULL3 GATE_PULL PULL2 VDD sg13_hv_pmos w=0.3u l=10u
XUP4 PULL4 GATE_PULL PULL3 VDD sg13_hv_pmos w=0.3u l=10u
XUP5 PULL5 GATE_PULL PULL4 VDD sg13_hv_pmos w=0.3u l=10u
XUP6 PULL6 GATE_PULL PULL5 VDD sg13_hv_pmos w=0.3u l=10u
XUP7 PULL7 GATE_PULL PULL6 VDD sg13_hv_pmos w=0.3u l=10u
XUP8 PULL8 GATE_PULL PULL7 VDD sg13_hv_pmos w=0.3u l=10u
XUP9 PULL9 GATE_PULL PULL8 VDD sg13_hv_pmos w=0.3u l=10u
XUP10 PULL10 GATE_PULL PULL9 VDD sg13_hv_pmos w=0.3u l=10u
XUP11 PULL11 GATE_PULL PULL10 VDD sg13_hv_pmos w=0.3u l=10u
XUP12 PULL12 GATE_PULL PULL11 VDD sg13_hv_pmos w=0.3u l=10u
XUP13 PULL13 GATE_PULL PULL12 VDD sg13_hv_pmos w=0.3u l=10u
XUP14 PULL14 GATE_PULL PULL13 VDD sg13_hv_pmos w=0.3u l=10u
XUP15 PULL15 GATE_PULL PULL14 VDD sg13_hv_pmos w=0.3u l=10u
XUP16 PULL16 GATE_PULL PULL15 VDD sg13_hv_pmos w=0.3u l=10u
XUP17 PULL17 GATE_PULL PULL16 VDD sg13_hv_pmos w=0.3u l=10u
XUP18 PULL18 GATE_PULL PULL17 VDD sg13_hv_pmos w=0.3u l=10u
XUP19 PULL19 GATE_PULL PULL18 VDD sg13_hv_pmos w=0.3u l=10u
XUP20 PULL20 GATE_PULL PULL19 VDD sg13_hv_pmos w=0.3u l=10u
XUP21 PULL21 GATE_PULL PULL20 VDD sg13_hv_pmos w=0.3u l=10u
XUP22 PULL22 GATE_PULL PULL21 VDD sg13_hv_pmos w=0.3u l=10u
XUP23 PULL23 GATE_PULL PULL22 VDD sg13_hv_pmos w=0.3u l=10u
XUP24 PULL24 GATE_PULL PULL23 VDD sg13_hv_pmos w=0.3u l=10u
XUP25 PULL25 GATE_PULL PULL24 VDD sg13_hv_pmos w=0.3u l=10u
XUP26 PULL26 GATE_PULL PULL25 VDD sg13_hv_pmos w=0.3u l=10u
XUP27 PULL27 GATE_PULL PULL26 VDD sg13_hv_pmos w=0.3u l=10u
XUP28 PULL28 GATE_PULL PULL27 VDD sg13_hv_pmos w=0.3u l=10u
XUP29 PULL29 GATE_PULL PULL28 VDD sg13_hv_pmos w=0.3u l=10u
XUP30 PULL30 GATE_PULL PULL29 VDD sg13_hv_pmos w=0.3u l=10u
XUP31 PULL31 GATE_PULL PULL30 VDD sg13_hv_pmos w=0.3u l=10u
XUP32 PULL32 GATE_PULL PULL31 VDD sg13_hv_pmos w=0.3u l=10u
XUP33 PULL33 GATE_PULL PULL32 VDD sg13_hv_pmos w=0.3u l=10u
XUP34 PULL34 GATE_PULL PULL33 VDD sg13_hv_pmos w=0.3u l=10u
XUP35 PULL35 GATE_PULL PULL34 VDD sg13_hv_pmos w=0.3u l=10u
XUP36 PULL36 GATE_PULL PULL35 VDD sg13_hv_pmos w=0.3u l=10u
XUP37 PULL37 GATE_PULL PULL36 VDD sg13_hv_pmos w=0.3u l=10u
XUP38 PULL38 GATE_PULL PULL37 VDD sg13_hv_pmos w=0.3u l=10u
XUP39 PULL39 GATE_PULL PULL38 VDD sg13_hv_pmos w=0.3u l=10u
XUP40 PULL40 GATE_PULL PULL39 VDD sg13_hv_pmos w=0.3u l=10u
XUP41 PULL41 GATE_PULL PULL40 VDD sg13_hv_pmos w=0.3u l=10u
XUP42 PULL42 GATE_PULL PULL41 VDD sg13_hv_pmos w=0.3u l=10u
XUP43 PULL43 GATE_PULL PULL42 VDD sg13_hv_pmos w=0.3u l=10u
XUP44 PULL44 GATE_PULL PULL43 VDD sg13_hv_pmos w=0.3u l=10u
XUP45 PULL45 GATE_PULL PULL44 VDD sg13_hv_pmos w=0.3u l=10u
XUP46 PULL46 GATE_PULL PULL45 VDD sg13_hv_pmos w=0.3u l=10u
XUP47 PULL47 GATE_PULL PULL46 VDD sg13_hv_pmos w=0.3u l=10u
XUP48 PULL48 GATE_PULL PULL47 VDD sg13_hv_pmos w=0.3u l=10u
XUP49 PULL49 GATE_PULL PULL48 VDD sg13_hv_pmos w=0.3u l=10u
XUP50 PULL50 GATE_PULL PULL49 VDD sg13_hv_pmos w=0.3u l=10u
XUP51 PULL51 GATE_PULL PULL50 VDD sg13_hv_pmos w=0.3u l=10u
XUP52 PULL52 GATE_PULL PULL51 VDD sg13_hv_pmos w=0.3u l=10u
XUP53 PULL53 GATE_PULL PULL52 VDD sg13_hv_pmos w=0.3u l=10u
XUP54 PULL54 GATE_PULL PULL53 VDD sg13_hv_pmos w=0.3u l=10u
XUP55 PULL55 GATE_PULL PULL54 VDD sg13_hv_pmos w=0.3u l=10u
XUP56 PULL56 GATE_PULL PULL55 VDD sg13_hv_pmos w=0.3u l=10u
XUP57 PULL57 GATE_PULL PULL56 VDD sg13_hv_pmos w=0.3u l=10u
XUP58 PULL58 GATE_PULL PULL57 VDD sg13_hv_pmos w=0.3u l=10u
XUP59 PULL59 GATE_PULL PULL58 VDD sg13_hv_pmos w=0.3u l=10u
XUP60 PULL60 GATE_PULL PULL59 VDD sg13_hv_pmos w=0.3u l=10u
XUP61 PULL61 GATE_PULL PULL60 VDD sg13_hv_pmos w=0.3u l=10u
XUP62 PULL62 GATE_PULL PULL61 VDD sg13_hv_pmos w=0.3u l=10u
XUP63 PULL63 GATE_PULL PULL62 VDD sg13_hv_pmos w=0.3u l=10u
XUP64 PULL64 GATE_PULL PULL63 VDD sg13_hv_pmos w=0.3u l=10u
XUP65 PULL65 GATE_PULL PULL64 VDD sg13_hv_pmos w=0.3u l=10u
XUP66 PULL66 GATE_PULL PULL65 VDD sg13_hv_pmos w=0.3u l=10u
XUP67 PULL67 GATE_PULL PULL66 VDD sg13_hv_pmos w=0.3u l=10u
XUP68 PULL68 GATE_PULL PULL67 VDD sg13_hv_pmos w=0.3u l=10u
XUP69 PULL69 GATE_PULL PULL68 VDD sg13_hv_pmos w=0.3u l=10u
XUP70 PULL70 GATE_PULL PULL69 VDD sg13_hv_pmos w=0.3u l=10u
XUP71 PULL71 GATE_PULL PULL70 VDD sg13_hv_pmos w=0.3u l=10u
XUP72 PULL72 GATE_PULL PULL71 VDD sg13_hv_pmos w=0.3u l=10u
XUP73 PULL73 GATE_PULL PULL72 VDD sg13_hv_pmos w=0.3u l=10u
XUP74 PULL74 GATE_PULL PULL73 VDD sg13_hv_pmos w=0.3u l=10u
XUP75 PULL75 GATE_PULL PULL74 VDD sg13_hv_pmos w=0.3u l=10u
XUP76 PULL76 GATE_PULL PULL75 VDD sg13_hv_pmos w=0.3u l=10u
XUP77 PULL77 GATE_PULL PULL76 VDD sg13_hv_pmos w=0.3u l=10u
XUP78 PULL78 GATE_PULL PULL77 VDD sg13_hv_pmos w=0.3u l=10u
XUP79 PULL79 GATE_PULL PULL78 VDD sg13_hv_pmos w=0.3u l=10u
XUP80 PULL80 GATE_PULL PULL79 VDD sg13_hv_pmos w=0.3u l=10u
XUP81 PULL81 GATE_PULL PULL80 VDD sg13_hv_pmos w=0.3u l=10u
XUP82 PULL82 GATE_PULL PULL81 VDD sg13_hv_pmos w=0.3u l=10u
XUP83 PULL83 GATE_PULL PULL82 VDD sg13_hv_pmos w=0.3u l=10u
XUP84 PULL84 GATE_PULL PULL83 VDD sg13_hv_pmos w=0.3u l=10u
XUP85 PULL85 GATE_PULL PULL84 VDD sg13_hv_pmos w=0.3u l=10u
XUP86 PULL86 GATE_PULL PULL85 VDD sg13_hv_pmos w=0.3u l=10u
XUP87 PULL87 GATE_PULL PULL86 VDD sg13_hv_pmos w=0.3u l=10u
XUP88 PULL88 GATE_PULL PULL87 VDD sg13_hv_pmos w=0.3u l=10u
XUP89 PULL89 GATE_PULL PULL88 VDD sg13_hv_pmos w=0.3u l=10u
XUP90 PULL90 GATE_PULL PULL89 VDD sg13_hv_pmos w=0.3u l=10u
XUP91 PULL91 GATE_PULL PULL90 VDD sg13_hv_pmos w=0.3u l=10u
XUP92 PULL92 GATE_PULL PULL91 VDD sg13_hv_pmos w=0.3u l=10u
XUP93 PULL93 GATE_PULL PULL92 VDD sg13_hv_pmos w=0.3u l=10u
XUP94 PULL94 GATE_PULL PULL93 VDD sg13_hv_pmos w=0.3u l=10u
XUP95 PULL95 GATE_PULL PULL94 VDD sg13_hv_pmos w=0.3u l=10u
XUP96 PULL96 GATE_PULL PULL95 VDD sg13_hv_pmos w=0.3u l=10u
XUP97 PULL97 GATE_PULL PULL96 VDD sg13_hv_pmos w=0.3u l=10u
XUP98 PULL98 GATE_PULL PULL97 VDD sg13_hv_pmos w=0.3u l=10u
XUP99 PULL99 GATE_PULL PULL98 VDD sg13_hv_pmos w=0.3u l=10u
XUP100 PULL100 GATE_PULL PULL99 VDD sg13_hv_pmos w=0.3u l=10u
XUP101 PULL101 GATE_PULL PULL100 VDD sg13_hv_pmos w=0.3u l=10u
XUP102 PULL102 GATE_PULL PULL101 VDD sg13_hv_pmos w=0.3u l=10u
XUP103 PULL103 GATE_PULL PULL102 VDD sg13_hv_pmos w=0.3u l=10u
XUP104 PULL104 GATE_PULL PULL103 VDD sg13_hv_pmos w=0.3u l=10u
XUP105 PULL105 GATE_PULL PULL104 VDD sg13_hv_pmos w=0.3u l=10u
XUP106 PULL106 GATE_PULL PULL105 VDD sg13_hv_pmos w=0.3u l=10u
XUP107 PULL107 GATE_PULL PULL106 VDD sg13_hv_pmos w=0.3u l=10u
XUP108 PULL108 GATE_PULL PULL107 VDD sg13_hv_pmos w=0.3u l=10u
XUP109 PULL109 GATE_PULL PULL108 VDD sg13_hv_pmos w=0.3u l=10u
XUP110 PULL110 GATE_PULL PULL109 VDD sg13_hv_pmos w=0.3u l=10u
XUP111 PULL111 GATE_PULL PULL110 VDD sg13_hv_pmos w=0.3u l=10u
XUP112 PULL112 GATE_PULL PULL111 VDD sg13_hv_pmos w=0.3u l=10u
XUP113 PULL113 GATE_PULL PULL112 VDD sg13_hv_pmos w=0.3u l=10u
XUP114 PULL114 GATE_PULL PULL113 VDD sg13_hv_pmos w=0.3u l=10u
XUP115 PULL115 GATE_PULL PULL114 VDD sg13_hv_pmos w=0.3u l=10u
XUP116 PULL116 GATE_PULL PULL115 VDD sg13_hv_pmos w=0.3u l=10u
XUP117 PULL117 GATE_PULL PULL116 VDD sg13_hv_pmos w=0.3u l=10u
XUP118 PULL118 GATE_PULL PULL117 VDD sg13_hv_pmos w=0.3u l=10u
XUP119 PULL119 GATE_PULL PULL118 VDD sg13_hv_pmos w=0.3u l=10u
XUP120 PULL120 GATE_PULL PULL119 VDD sg13_hv_pmos w=0.3u l=10u
XUP121 PULL121 GATE_PULL PULL120 VDD sg13_hv_pmos w=0.3u l=10u
XUP122 PULL122 GATE_PULL PULL121 VDD sg13_hv_pmos w=0.3u l=10u
XUP123 PULL123 GATE_PULL PULL122 VDD sg13_hv_pmos w=0.3u l=10u
XUP124 PULL124 GATE_PULL PULL123 VDD sg13_hv_pmos w=0.3u l=10u
XUP125 PULL125 GATE_PULL PULL124 VDD sg13_hv_pmos w=0.3u l=10u
XUP126 PULL126 GATE_PULL PULL125 VDD sg13_hv_pmos w=0.3u l=10u
XUP127 PULL127 GATE_PULL PULL126 VDD sg13_hv_pmos w=0.3u l=10u
XUP128 PULL128 GATE_PULL PULL127 VDD sg13_hv_pmos w=0.3u l=10u
XUP129 PULL129 GATE_PULL PULL128 VDD sg13_hv_pmos w=0.3u l=10u
XUP130 PULL130 GATE_PULL PULL129 VDD sg13_hv_pmos w=0.3u l=10u
XUP131 PULL131 GATE_PULL PULL130 VDD sg13_hv_pmos w=0.3u l=10u
XUP132 PULL132 GATE_PULL PULL131 VDD sg13_hv_pmos w=0.3u l=10u
XUP133 PULL133 GATE_PULL PULL132 VDD sg13_hv_pmos w=0.3u l=10u
XUP134 PULL134 GATE_PULL PULL133 VDD sg13_hv_pmos w=0.3u l=10u
XUP135 PULL135 GATE_PULL PULL134 VDD sg13_hv_pmos w=0.3u l=10u
XUP136 PULL136 GATE_PULL PULL135 VDD sg13_hv_pmos w=0.3u l=10u
XUP137 PULL137 GATE_PULL PULL136 VDD sg13_hv_pmos w=0.3u l=10u
XUP138 PULL138 GATE_PULL PULL137 VDD sg13_hv_pmos w=0.3u l=10u
XUP139 PULL139 GATE_PULL PULL138 VDD sg13_hv_pmos w=0.3u l=10u
XUP140 PULL140 GATE_PULL PULL139 VDD sg13_hv_pmos w=0.3u l=10u
XUP141 PULL141 GATE_PULL PULL140 VDD sg13_hv_pmos w=0.3u l=10u
XUP142 PULL142 GATE_PULL PULL141 VDD sg13_hv_pmos w=0.3u l=10u
XUP143 PULL143 GATE_PULL PULL142 VDD sg13_hv_pmos w=0.3u l=10u
XUP144 PULL144 GATE_PULL PULL143 VDD sg13_hv_pmos w=0.3u l=10u
XUP145 PULL145 GATE_PULL PULL144 VDD sg13_hv_pmos w=0.3u l=10u
XUP146 PULL146 GATE_PULL PULL145 VDD sg13_hv_pmos w=0.3u l=10u
XUP147 PULL147 GATE_PULL PULL146 VDD sg13_hv_pmos w=0.3u l=10u
XUP148 PULL148 GATE_PULL PULL147 VDD sg13_hv_pmos w=0.3u l=10u
XUP149 PULL149 GATE_PULL PULL148 VDD sg13_hv_pmos w=0.3u l=10u
XUP150 PULL150 GATE_PULL PULL149 VDD sg13_hv_pmos w=0.3u l=10u
XUP151 PULL151 GATE_PULL PULL150 VDD sg13_hv_pmos w=0.3u l=10u
XUP152 PULL152 GATE_PULL PULL151 VDD sg13_hv_pmos w=0.3u l=10u
XUP153 PULL153 GATE_PULL PULL152 VDD sg13_hv_pmos w=0.3u l=10u
XUP154 PULL154 GATE_PULL PULL153 VDD sg13_hv_pmos w=0.3u l=10u
XUP155 PULL155 GATE_PULL PULL154 VDD sg13_hv_pmos w=0.3u l=10u
XUP156 PULL156 GATE_PULL PULL155 VDD sg13_hv_pmos w=0.3u l=10u
XUP157 PULL157 GATE_PULL PULL156 VDD sg13_hv_pmos w=0.3u l=10u
XUP158 PULL158 GATE_PULL PULL157 VDD sg13_hv_pmos w=0.3u l=10u
XUP159 PULL159 GATE_PULL PULL158 VDD sg13_hv_pmos w=0.3u l=10u
XUP160 PULL160 GATE_PULL PULL159 VDD sg13_hv_pmos w=0.3u l=10u
XUP161 PULL161 GATE_PULL PULL160 VDD sg13_hv_pmos w=0.3u l=10u
XUP162 PULL162 GATE_PULL PULL161 VDD sg13_hv_pmos w=0.3u l=10u
XUP163 PULL163 GATE_PULL PULL162 VDD sg13_hv_pmos w=0.3u l=10u
XUP164 PULL164 GATE_PULL PULL163 VDD sg13_hv_pmos w=0.3u l=10u
XUP165 PULL165 GATE_PULL PULL164 VDD sg13_hv_pmos w=0.3u l=10u
XUP166 PULL166 GATE_PULL PULL165 VDD sg13_hv_pmos w=0.3u l=10u
XUP167 PULL167 GATE_PULL PULL166 VDD sg13_hv_pmos w=0.3u l=10u
XUP168 PULL168 GATE_PULL PULL167 VDD sg13_hv_pmos w=0.3u l=10u
XUP169 PULL169 GATE_PULL PULL168 VDD sg13_hv_pmos w=0.3u l=10u
XUP170 PULL170 GATE_PULL PULL169 VDD sg13_hv_pmos w=0.3u l=10u
XUP171 PULL171 GATE_PULL PULL170 VDD sg13_hv_pmos w=0.3u l=10u
XUP172 PULL172 GATE_PULL PULL171 VDD sg13_hv_pmos w=0.3u l=10u
XUP173 PULL173 GATE_PULL PULL172 VDD sg13_hv_pmos w=0.3u l=10u
XUP174 PULL174 GATE_PULL PULL173 VDD sg13_hv_pmos w=0.3u l=10u
XUP175 PULL175 GATE_PULL PULL174 VDD sg13_hv_pmos w=0.3u l=10u
XUP176 PULL176 GATE_PULL PULL175 VDD sg13_hv_pmos w=0.3u l=10u
XUP177 PULL177 GATE_PULL PULL176 VDD sg13_hv_pmos w=0.3u l=10u
XUP178 PULL178 GATE_PULL PULL177 VDD sg13_hv_pmos w=0.3u l=10u
XUP179 PULL179 GATE_PULL PULL178 VDD sg13_hv_pmos w=0.3u l=10u
XUP180 PULL180 GATE_PULL PULL179 VDD sg13_hv_pmos w=0.3u l=10u
XUP181 PULL181 GATE_PULL PULL180 VDD sg13_hv_pmos w=0.3u l=10u
XUP182 PULL182 GATE_PULL PULL181 VDD sg13_hv_pmos w=0.3u l=10u
XUP183 PULL183 GATE_PULL PULL182 VDD sg13_hv_pmos w=0.3u l=10u
XUP184 PULL184 GATE_PULL PULL183 VDD sg13_hv_pmos w=0.3u l=10u
XUP185 PULL185 GATE_PULL PULL184 VDD sg13_hv_pmos w=0.3u l=10u
XUP186 PULL186 GATE_PULL PULL185 VDD sg13_hv_pmos w=0.3u l=10u
XUP187 PULL187 GATE_PULL PULL186 VDD sg13_hv_pmos w=0.3u l=10u
XUP188 PULL188 GATE_PULL PULL187 VDD sg13_hv_pmos w=0.3u l=10u
XUP189 PULL189 GATE_PULL PULL188 VDD sg13_hv_pmos w=0.3u l=10u
XUP190 PULL190 GATE_PULL PULL189 VDD sg13_hv_pmos w=0.3u l=10u
XUP191 PULL191 GATE_PULL PULL190 VDD sg13_hv_pmos w=0.3u l=10u
XUP192 PULL192 GATE_PULL PULL191 VDD sg13_hv_pmos w=0.3u l=10u
XUP193 PULL193 GATE_PULL PULL192 VDD sg13_hv_pmos w=0.3u l=10u
XUP194 PULL194 GATE_PULL PULL193 VDD sg13_hv_pmos w=0.3u l=10u
XUP195 PULL195 GATE_PULL PULL194 VDD sg13_hv_pmos w=0.3u l=10u
XUP196 PULL196 GATE_PULL PULL195 VDD sg13_hv_pmos w=0.3u l=10u
XUP197 PULL197 GATE_PULL PULL196 VDD sg13_hv_pmos w=0.3u l=10u
XUP198 PULL198 GATE_PULL PULL197 VDD sg13_hv_pmos w=0.3u l=10u
XUP199 PULL199 GATE_PULL PULL198 VDD sg13_hv_pmos w=0.3u l=10u
XUP200 PULL200 GATE_PULL PULL199 VDD sg13_hv_pmos w=0.3u l=10u
XUP201 PULL201 GATE_PULL PULL200 VDD sg13_hv_pmos w=0.3u l=10u
XUP202 PULL202 GATE_PULL PULL201 VDD sg13_hv_pmos w=0.3u l=10u
XUP203 PULL203 GATE_PULL PULL202 VDD sg13_hv_pmos w=0.3u l=10u
XUP204 PULL204 GATE_PULL PULL203 VDD sg13_hv_pmos w=0.3u l=10u
XUP205 PULL205 GATE_PULL PULL204 VDD sg13_hv_pmos w=0.3u l=10u
XUP206 PULL206 GATE_PULL PULL205 VDD sg13_hv_pmos w=0.3u l=10u
XUP207 PULL207 GATE_PULL PULL206 VDD sg13_hv_pmos w=0.3u l=10u
XUP208 PULL208 GATE_PULL PULL207 VDD sg13_hv_pmos w=0.3u l=10u
XUP209 PULL209 GATE_PULL PULL208 VDD sg13_hv_pmos w=0.3u l=10u
XUP210 PULL210 GATE_PULL PULL209 VDD sg13_hv_pmos w=0.3u l=10u
XUP211 PULL211 GATE_PULL PULL210 VDD sg13_hv_pmos w=0.3u l=10u
XUP212 PULL212 GATE_PULL PULL211 VDD sg13_hv_pmos w=0.3u l=10u
XUP213 PULL213 GATE_PULL PULL212 VDD sg13_hv_pmos w=0.3u l=10u
XUP214 PULL214 GATE_PULL PULL213 VDD sg13_hv_pmos w=0.3u l=10u
XUP215 PULL215 GATE_PULL PULL214 VDD sg13_hv_pmos w=0.3u l=10u
XUP216 PULL216 GATE_PULL PULL215 VDD sg13_hv_pmos w=0.3u l=10u
XUP217 PULL217 GATE_PULL PULL216 VDD sg13_hv_pmos w=0.3u l=10u
XUP218 PULL218 GATE_PULL PULL217 VDD sg13_hv_pmos w=0.3u l=10u
XUP219 PULL219 GATE_PULL PULL218 VDD sg13_hv_pmos w=0.3u l=10u
XUP220 PULL220 GATE_PULL PULL219 VDD sg13_hv_pmos w=0.3u l=10u
XUP221 PULL221 GATE_PULL PULL220 VDD sg13_hv_pmos w=0.3u l=10u
XUP222 PULL222 GATE_PULL PULL221 VDD sg13_hv_pmos w=0.3u l=10u
XUP223 PULL223 GATE_PULL PULL222 VDD sg13_hv_pmos w=0.3u l=10u
XUP224 PULL224 GATE_PULL PULL223 VDD sg13_hv_pmos w=0.3u l=10u
XUP225 PULL225 GATE_PULL PULL224 VDD sg13_hv_pmos w=0.3u l=10u
XUP226 PULL226 GATE_PULL PULL225 VDD sg13_hv_pmos w=0.3u l=10u
XUP227 PULL227 GATE_PULL PULL226 VDD sg13_hv_pmos w=0.3u l=10u
XUP228 PULL228 GATE_PULL PULL227 VDD sg13_hv_pmos w=0.3u l=10u
XUP229 PULL229 GATE_PULL PULL228 VDD sg13_hv_pmos w=0.3u l=10u
XUP230 PULL230 GATE_PULL PULL229 VDD sg13_hv_pmos w=0.3u l=10u
XUP231 PULL231 GATE_PULL PULL230 VDD sg13_hv_pmos w=0.3u l=10u
XUP232 PULL232 GATE_PULL PULL231 VDD sg13_hv_pmos w=0.3u l=10u
XUP233 PULL233 GATE_PULL PULL232 VDD sg13_hv_pmos w=0.3u l=10u
XUP234 PULL234 GATE_PULL PULL233 VDD sg13_hv_pmos w=0.3u l=10u
XUP235 PULL235 GATE_PULL PULL234 VDD sg13_hv_pmos w=0.3u l=10u
XUP236 PULL236 GATE_PULL PULL235 VDD sg13_hv_pmos w=0.3u l=10u
XUP237 PULL237 GATE_PULL PULL236 VDD sg13_hv_pmos w=0.3u l=10u
XUP238 PULL238 GATE_PULL PULL237 VDD sg13_hv_pmos w=0.3u l=10u
XUP239 PULL239 GATE_PULL PULL238 VDD sg13_hv_pmos w=0.3u l=10u
XUP240 PULL240 GATE_PULL PULL239 VDD sg13_hv_pmos w=0.3u l=10u
XUP241 PULL241 GATE_PULL PULL240 VDD sg13_hv_pmos w=0.3u l=10u
XUP242 PULL242 GATE_PULL PULL241 VDD sg13_hv_pmos w=0.3u l=10u
XUP243 PULL243 GATE_PULL PULL242 VDD sg13_hv_pmos w=0.3u l=10u
XUP244 PULL244 GATE_PULL PULL243 VDD sg13_hv_pmos w=0.3u l=10u
XUP245 PULL245 GATE_PULL PULL244 VDD sg13_hv_pmos w=0.3u l=10u
XUP246 PULL246 GATE_PULL PULL245 VDD sg13_hv_pmos w=0.3u l=10u
XUP247 PULL247 GATE_PULL PULL246 VDD sg13_hv_pmos w=0.3u l=10u
XUP248 PULL248 GATE_PULL PULL247 VDD sg13_hv_pmos w=0.3u l=10u
XUP249 PULL249 GATE_PULL PULL248 VDD sg13_hv_pmos w=0.3u l=10u
XUP250 EN GATE_PULL PULL249 VDD sg13_hv_pmos w=0.3u l=10u

* stack gate feed
* About 1 MOhm with the stack's gate capacitance slows a tester's 10 ns EN edge to microseconds
* at the gates, so the edge does not kick the stack's inner nodes.
XRG EN GATE_PULL VSS rhigh w=0.5u l=41.5u b=7

* EN latch
* Once the stack has lifted EN past the inverter's threshold, near 1 V, the keeper takes EN
* to the rail and holds a floating EN there. Both inverter devices are long, so a driver that
* holds EN at a 0.4 V low level still sees no through current. One keeper device gives at
* most 3 uA, a few millivolts across a 1 kOhm driver.
XLP ENB EN VDD VDD sg13_hv_pmos w=0.3u l=10u
XLN ENB EN VSS VSS sg13_hv_nmos w=0.3u l=2u
XLK KEEP ENB VDD VDD sg13_hv_pmos w=0.3u l=10u

* keeper resistor
* About 1 MOhm slows the latch's own edge, so that EN rises by a few volts a microsecond once
* the latch trips rather than by a volt in nanoseconds.
XRK KEEP EN VSS rhigh w=0.5u l=41.5u b=7

* negative clamp
* A power-down with EN released leaves the MIM charged, so it drags EN below VSS.
* This device catches EN about half a volt below ground, where the DET-gated keeper can lift
* it within nanoseconds of a zap.
XCL VDD VSS EN VSS sg13_hv_nmos w=2u l=0.45u

* zap coupling
* 1 pF, 20 times the 50 fF of EN wiring, keeps EN near VDD through a zap
XC VDD EN cap_cmim w=25.8u l=25.8u

.ends patch_enable
