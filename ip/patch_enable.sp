* PATCH enable gate

.subckt patch_enable EN DET VDD VSS

* detector hold
* With EN low a fast edge still fires the shunt, which holds the rail near 0.9 V, so
* the switch has under 1 V of gate drive. 20 um recharges 1.5 pF of DET in about
* 25 ns even then.
XS_EN DET EN VDD VDD sg13_hv_pmos w=20u l=0.45u ng=2

* EN keeper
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
* The gates sit on EN rather than VSS, so the stack is off and holds no channel charge once
* EN is high. With its gates on VSS its 3.7 pF of channel would have to fill through its own
* nanoamps after every power-up, and would draw that for about a millisecond.
XUP1 PULL1 EN VDD VDD sg13_hv_pmos w=0.3u l=10u
XUP2 PULL2 EN PULL1 VDD sg13_hv_pmos w=0.3u l=10u
XUP3 PULL3 EN PULL2 VDD sg13_hv_pmos w=0.3u l=10u
XUP4 PULL4 EN PULL3 VDD sg13_hv_pmos w=0.3u l=10u
XUP5 PULL5 EN PULL4 VDD sg13_hv_pmos w=0.3u l=10u
XUP6 PULL6 EN PULL5 VDD sg13_hv_pmos w=0.3u l=10u
XUP7 PULL7 EN PULL6 VDD sg13_hv_pmos w=0.3u l=10u
XUP8 PULL8 EN PULL7 VDD sg13_hv_pmos w=0.3u l=10u
XUP9 PULL9 EN PULL8 VDD sg13_hv_pmos w=0.3u l=10u
XUP10 PULL10 EN PULL9 VDD sg13_hv_pmos w=0.3u l=10u
XUP11 PULL11 EN PULL10 VDD sg13_hv_pmos w=0.3u l=10u
XUP12 PULL12 EN PULL11 VDD sg13_hv_pmos w=0.3u l=10u
XUP13 PULL13 EN PULL12 VDD sg13_hv_pmos w=0.3u l=10u
XUP14 PULL14 EN PULL13 VDD sg13_hv_pmos w=0.3u l=10u
XUP15 PULL15 EN PULL14 VDD sg13_hv_pmos w=0.3u l=10u
XUP16 PULL16 EN PULL15 VDD sg13_hv_pmos w=0.3u l=10u
XUP17 PULL17 EN PULL16 VDD sg13_hv_pmos w=0.3u l=10u
XUP18 PULL18 EN PULL17 VDD sg13_hv_pmos w=0.3u l=10u
XUP19 PULL19 EN PULL18 VDD sg13_hv_pmos w=0.3u l=10u
XUP20 PULL20 EN PULL19 VDD sg13_hv_pmos w=0.3u l=10u
XUP21 PULL21 EN PULL20 VDD sg13_hv_pmos w=0.3u l=10u
XUP22 PULL22 EN PULL21 VDD sg13_hv_pmos w=0.3u l=10u
XUP23 PULL23 EN PULL22 VDD sg13_hv_pmos w=0.3u l=10u
XUP24 PULL24 EN PULL23 VDD sg13_hv_pmos w=0.3u l=10u
XUP25 PULL25 EN PULL24 VDD sg13_hv_pmos w=0.3u l=10u
XUP26 PULL26 EN PULL25 VDD sg13_hv_pmos w=0.3u l=10u
XUP27 PULL27 EN PULL26 VDD sg13_hv_pmos w=0.3u l=10u
XUP28 PULL28 EN PULL27 VDD sg13_hv_pmos w=0.3u l=10u
XUP29 PULL29 EN PULL28 VDD sg13_hv_pmos w=0.3u l=10u
XUP30 PULL30 EN PULL29 VDD sg13_hv_pmos w=0.3u l=10u
XUP31 PULL31 EN PULL30 VDD sg13_hv_pmos w=0.3u l=10u
XUP32 PULL32 EN PULL31 VDD sg13_hv_pmos w=0.3u l=10u
XUP33 PULL33 EN PULL32 VDD sg13_hv_pmos w=0.3u l=10u
XUP34 PULL34 EN PULL33 VDD sg13_hv_pmos w=0.3u l=10u
XUP35 PULL35 EN PULL34 VDD sg13_hv_pmos w=0.3u l=10u
XUP36 PULL36 EN PULL35 VDD sg13_hv_pmos w=0.3u l=10u
XUP37 PULL37 EN PULL36 VDD sg13_hv_pmos w=0.3u l=10u
XUP38 PULL38 EN PULL37 VDD sg13_hv_pmos w=0.3u l=10u
XUP39 PULL39 EN PULL38 VDD sg13_hv_pmos w=0.3u l=10u
XUP40 PULL40 EN PULL39 VDD sg13_hv_pmos w=0.3u l=10u
XUP41 PULL41 EN PULL40 VDD sg13_hv_pmos w=0.3u l=10u
XUP42 PULL42 EN PULL41 VDD sg13_hv_pmos w=0.3u l=10u
XUP43 PULL43 EN PULL42 VDD sg13_hv_pmos w=0.3u l=10u
XUP44 PULL44 EN PULL43 VDD sg13_hv_pmos w=0.3u l=10u
XUP45 PULL45 EN PULL44 VDD sg13_hv_pmos w=0.3u l=10u
XUP46 PULL46 EN PULL45 VDD sg13_hv_pmos w=0.3u l=10u
XUP47 PULL47 EN PULL46 VDD sg13_hv_pmos w=0.3u l=10u
XUP48 PULL48 EN PULL47 VDD sg13_hv_pmos w=0.3u l=10u
XUP49 PULL49 EN PULL48 VDD sg13_hv_pmos w=0.3u l=10u
XUP50 PULL50 EN PULL49 VDD sg13_hv_pmos w=0.3u l=10u
XUP51 PULL51 EN PULL50 VDD sg13_hv_pmos w=0.3u l=10u
XUP52 PULL52 EN PULL51 VDD sg13_hv_pmos w=0.3u l=10u
XUP53 PULL53 EN PULL52 VDD sg13_hv_pmos w=0.3u l=10u
XUP54 PULL54 EN PULL53 VDD sg13_hv_pmos w=0.3u l=10u
XUP55 PULL55 EN PULL54 VDD sg13_hv_pmos w=0.3u l=10u
XUP56 PULL56 EN PULL55 VDD sg13_hv_pmos w=0.3u l=10u
XUP57 PULL57 EN PULL56 VDD sg13_hv_pmos w=0.3u l=10u
XUP58 PULL58 EN PULL57 VDD sg13_hv_pmos w=0.3u l=10u
XUP59 PULL59 EN PULL58 VDD sg13_hv_pmos w=0.3u l=10u
XUP60 PULL60 EN PULL59 VDD sg13_hv_pmos w=0.3u l=10u
XUP61 PULL61 EN PULL60 VDD sg13_hv_pmos w=0.3u l=10u
XUP62 PULL62 EN PULL61 VDD sg13_hv_pmos w=0.3u l=10u
XUP63 PULL63 EN PULL62 VDD sg13_hv_pmos w=0.3u l=10u
XUP64 PULL64 EN PULL63 VDD sg13_hv_pmos w=0.3u l=10u
XUP65 PULL65 EN PULL64 VDD sg13_hv_pmos w=0.3u l=10u
XUP66 PULL66 EN PULL65 VDD sg13_hv_pmos w=0.3u l=10u
XUP67 PULL67 EN PULL66 VDD sg13_hv_pmos w=0.3u l=10u
XUP68 PULL68 EN PULL67 VDD sg13_hv_pmos w=0.3u l=10u
XUP69 PULL69 EN PULL68 VDD sg13_hv_pmos w=0.3u l=10u
XUP70 PULL70 EN PULL69 VDD sg13_hv_pmos w=0.3u l=10u
XUP71 PULL71 EN PULL70 VDD sg13_hv_pmos w=0.3u l=10u
XUP72 PULL72 EN PULL71 VDD sg13_hv_pmos w=0.3u l=10u
XUP73 PULL73 EN PULL72 VDD sg13_hv_pmos w=0.3u l=10u
XUP74 PULL74 EN PULL73 VDD sg13_hv_pmos w=0.3u l=10u
XUP75 PULL75 EN PULL74 VDD sg13_hv_pmos w=0.3u l=10u
XUP76 PULL76 EN PULL75 VDD sg13_hv_pmos w=0.3u l=10u
XUP77 PULL77 EN PULL76 VDD sg13_hv_pmos w=0.3u l=10u
XUP78 PULL78 EN PULL77 VDD sg13_hv_pmos w=0.3u l=10u
XUP79 PULL79 EN PULL78 VDD sg13_hv_pmos w=0.3u l=10u
XUP80 PULL80 EN PULL79 VDD sg13_hv_pmos w=0.3u l=10u
XUP81 PULL81 EN PULL80 VDD sg13_hv_pmos w=0.3u l=10u
XUP82 PULL82 EN PULL81 VDD sg13_hv_pmos w=0.3u l=10u
XUP83 PULL83 EN PULL82 VDD sg13_hv_pmos w=0.3u l=10u
XUP84 PULL84 EN PULL83 VDD sg13_hv_pmos w=0.3u l=10u
XUP85 PULL85 EN PULL84 VDD sg13_hv_pmos w=0.3u l=10u
XUP86 PULL86 EN PULL85 VDD sg13_hv_pmos w=0.3u l=10u
XUP87 PULL87 EN PULL86 VDD sg13_hv_pmos w=0.3u l=10u
XUP88 PULL88 EN PULL87 VDD sg13_hv_pmos w=0.3u l=10u
XUP89 PULL89 EN PULL88 VDD sg13_hv_pmos w=0.3u l=10u
XUP90 PULL90 EN PULL89 VDD sg13_hv_pmos w=0.3u l=10u
XUP91 PULL91 EN PULL90 VDD sg13_hv_pmos w=0.3u l=10u
XUP92 PULL92 EN PULL91 VDD sg13_hv_pmos w=0.3u l=10u
XUP93 PULL93 EN PULL92 VDD sg13_hv_pmos w=0.3u l=10u
XUP94 PULL94 EN PULL93 VDD sg13_hv_pmos w=0.3u l=10u
XUP95 PULL95 EN PULL94 VDD sg13_hv_pmos w=0.3u l=10u
XUP96 PULL96 EN PULL95 VDD sg13_hv_pmos w=0.3u l=10u
XUP97 PULL97 EN PULL96 VDD sg13_hv_pmos w=0.3u l=10u
XUP98 PULL98 EN PULL97 VDD sg13_hv_pmos w=0.3u l=10u
XUP99 PULL99 EN PULL98 VDD sg13_hv_pmos w=0.3u l=10u
XUP100 PULL100 EN PULL99 VDD sg13_hv_pmos w=0.3u l=10u
XUP101 PULL101 EN PULL100 VDD sg13_hv_pmos w=0.3u l=10u
XUP102 PULL102 EN PULL101 VDD sg13_hv_pmos w=0.3u l=10u
XUP103 PULL103 EN PULL102 VDD sg13_hv_pmos w=0.3u l=10u
XUP104 PULL104 EN PULL103 VDD sg13_hv_pmos w=0.3u l=10u
XUP105 PULL105 EN PULL104 VDD sg13_hv_pmos w=0.3u l=10u
XUP106 PULL106 EN PULL105 VDD sg13_hv_pmos w=0.3u l=10u
XUP107 PULL107 EN PULL106 VDD sg13_hv_pmos w=0.3u l=10u
XUP108 PULL108 EN PULL107 VDD sg13_hv_pmos w=0.3u l=10u
XUP109 PULL109 EN PULL108 VDD sg13_hv_pmos w=0.3u l=10u
XUP110 PULL110 EN PULL109 VDD sg13_hv_pmos w=0.3u l=10u
XUP111 PULL111 EN PULL110 VDD sg13_hv_pmos w=0.3u l=10u
XUP112 PULL112 EN PULL111 VDD sg13_hv_pmos w=0.3u l=10u
XUP113 PULL113 EN PULL112 VDD sg13_hv_pmos w=0.3u l=10u
XUP114 PULL114 EN PULL113 VDD sg13_hv_pmos w=0.3u l=10u
XUP115 PULL115 EN PULL114 VDD sg13_hv_pmos w=0.3u l=10u
XUP116 PULL116 EN PULL115 VDD sg13_hv_pmos w=0.3u l=10u
XUP117 PULL117 EN PULL116 VDD sg13_hv_pmos w=0.3u l=10u
XUP118 PULL118 EN PULL117 VDD sg13_hv_pmos w=0.3u l=10u
XUP119 PULL119 EN PULL118 VDD sg13_hv_pmos w=0.3u l=10u
XUP120 PULL120 EN PULL119 VDD sg13_hv_pmos w=0.3u l=10u
XUP121 PULL121 EN PULL120 VDD sg13_hv_pmos w=0.3u l=10u
XUP122 PULL122 EN PULL121 VDD sg13_hv_pmos w=0.3u l=10u
XUP123 PULL123 EN PULL122 VDD sg13_hv_pmos w=0.3u l=10u
XUP124 PULL124 EN PULL123 VDD sg13_hv_pmos w=0.3u l=10u
XUP125 PULL125 EN PULL124 VDD sg13_hv_pmos w=0.3u l=10u
XUP126 PULL126 EN PULL125 VDD sg13_hv_pmos w=0.3u l=10u
XUP127 PULL127 EN PULL126 VDD sg13_hv_pmos w=0.3u l=10u
XUP128 PULL128 EN PULL127 VDD sg13_hv_pmos w=0.3u l=10u
XUP129 PULL129 EN PULL128 VDD sg13_hv_pmos w=0.3u l=10u
XUP130 PULL130 EN PULL129 VDD sg13_hv_pmos w=0.3u l=10u
XUP131 PULL131 EN PULL130 VDD sg13_hv_pmos w=0.3u l=10u
XUP132 PULL132 EN PULL131 VDD sg13_hv_pmos w=0.3u l=10u
XUP133 PULL133 EN PULL132 VDD sg13_hv_pmos w=0.3u l=10u
XUP134 PULL134 EN PULL133 VDD sg13_hv_pmos w=0.3u l=10u
XUP135 PULL135 EN PULL134 VDD sg13_hv_pmos w=0.3u l=10u
XUP136 PULL136 EN PULL135 VDD sg13_hv_pmos w=0.3u l=10u
XUP137 PULL137 EN PULL136 VDD sg13_hv_pmos w=0.3u l=10u
XUP138 PULL138 EN PULL137 VDD sg13_hv_pmos w=0.3u l=10u
XUP139 PULL139 EN PULL138 VDD sg13_hv_pmos w=0.3u l=10u
XUP140 PULL140 EN PULL139 VDD sg13_hv_pmos w=0.3u l=10u
XUP141 PULL141 EN PULL140 VDD sg13_hv_pmos w=0.3u l=10u
XUP142 PULL142 EN PULL141 VDD sg13_hv_pmos w=0.3u l=10u
XUP143 PULL143 EN PULL142 VDD sg13_hv_pmos w=0.3u l=10u
XUP144 PULL144 EN PULL143 VDD sg13_hv_pmos w=0.3u l=10u
XUP145 PULL145 EN PULL144 VDD sg13_hv_pmos w=0.3u l=10u
XUP146 PULL146 EN PULL145 VDD sg13_hv_pmos w=0.3u l=10u
XUP147 PULL147 EN PULL146 VDD sg13_hv_pmos w=0.3u l=10u
XUP148 PULL148 EN PULL147 VDD sg13_hv_pmos w=0.3u l=10u
XUP149 PULL149 EN PULL148 VDD sg13_hv_pmos w=0.3u l=10u
XUP150 PULL150 EN PULL149 VDD sg13_hv_pmos w=0.3u l=10u
XUP151 PULL151 EN PULL150 VDD sg13_hv_pmos w=0.3u l=10u
XUP152 PULL152 EN PULL151 VDD sg13_hv_pmos w=0.3u l=10u
XUP153 PULL153 EN PULL152 VDD sg13_hv_pmos w=0.3u l=10u
XUP154 PULL154 EN PULL153 VDD sg13_hv_pmos w=0.3u l=10u
XUP155 PULL155 EN PULL154 VDD sg13_hv_pmos w=0.3u l=10u
XUP156 PULL156 EN PULL155 VDD sg13_hv_pmos w=0.3u l=10u
XUP157 PULL157 EN PULL156 VDD sg13_hv_pmos w=0.3u l=10u
XUP158 PULL158 EN PULL157 VDD sg13_hv_pmos w=0.3u l=10u
XUP159 PULL159 EN PULL158 VDD sg13_hv_pmos w=0.3u l=10u
XUP160 PULL160 EN PULL159 VDD sg13_hv_pmos w=0.3u l=10u
XUP161 PULL161 EN PULL160 VDD sg13_hv_pmos w=0.3u l=10u
XUP162 PULL162 EN PULL161 VDD sg13_hv_pmos w=0.3u l=10u
XUP163 PULL163 EN PULL162 VDD sg13_hv_pmos w=0.3u l=10u
XUP164 PULL164 EN PULL163 VDD sg13_hv_pmos w=0.3u l=10u
XUP165 PULL165 EN PULL164 VDD sg13_hv_pmos w=0.3u l=10u
XUP166 PULL166 EN PULL165 VDD sg13_hv_pmos w=0.3u l=10u
XUP167 PULL167 EN PULL166 VDD sg13_hv_pmos w=0.3u l=10u
XUP168 PULL168 EN PULL167 VDD sg13_hv_pmos w=0.3u l=10u
XUP169 PULL169 EN PULL168 VDD sg13_hv_pmos w=0.3u l=10u
XUP170 PULL170 EN PULL169 VDD sg13_hv_pmos w=0.3u l=10u
XUP171 PULL171 EN PULL170 VDD sg13_hv_pmos w=0.3u l=10u
XUP172 PULL172 EN PULL171 VDD sg13_hv_pmos w=0.3u l=10u
XUP173 PULL173 EN PULL172 VDD sg13_hv_pmos w=0.3u l=10u
XUP174 PULL174 EN PULL173 VDD sg13_hv_pmos w=0.3u l=10u
XUP175 PULL175 EN PULL174 VDD sg13_hv_pmos w=0.3u l=10u
XUP176 PULL176 EN PULL175 VDD sg13_hv_pmos w=0.3u l=10u
XUP177 PULL177 EN PULL176 VDD sg13_hv_pmos w=0.3u l=10u
XUP178 PULL178 EN PULL177 VDD sg13_hv_pmos w=0.3u l=10u
XUP179 PULL179 EN PULL178 VDD sg13_hv_pmos w=0.3u l=10u
XUP180 PULL180 EN PULL179 VDD sg13_hv_pmos w=0.3u l=10u
XUP181 PULL181 EN PULL180 VDD sg13_hv_pmos w=0.3u l=10u
XUP182 PULL182 EN PULL181 VDD sg13_hv_pmos w=0.3u l=10u
XUP183 PULL183 EN PULL182 VDD sg13_hv_pmos w=0.3u l=10u
XUP184 PULL184 EN PULL183 VDD sg13_hv_pmos w=0.3u l=10u
XUP185 PULL185 EN PULL184 VDD sg13_hv_pmos w=0.3u l=10u
XUP186 PULL186 EN PULL185 VDD sg13_hv_pmos w=0.3u l=10u
XUP187 PULL187 EN PULL186 VDD sg13_hv_pmos w=0.3u l=10u
XUP188 PULL188 EN PULL187 VDD sg13_hv_pmos w=0.3u l=10u
XUP189 PULL189 EN PULL188 VDD sg13_hv_pmos w=0.3u l=10u
XUP190 PULL190 EN PULL189 VDD sg13_hv_pmos w=0.3u l=10u
XUP191 PULL191 EN PULL190 VDD sg13_hv_pmos w=0.3u l=10u
XUP192 PULL192 EN PULL191 VDD sg13_hv_pmos w=0.3u l=10u
XUP193 PULL193 EN PULL192 VDD sg13_hv_pmos w=0.3u l=10u
XUP194 PULL194 EN PULL193 VDD sg13_hv_pmos w=0.3u l=10u
XUP195 PULL195 EN PULL194 VDD sg13_hv_pmos w=0.3u l=10u
XUP196 PULL196 EN PULL195 VDD sg13_hv_pmos w=0.3u l=10u
XUP197 PULL197 EN PULL196 VDD sg13_hv_pmos w=0.3u l=10u
XUP198 PULL198 EN PULL197 VDD sg13_hv_pmos w=0.3u l=10u
XUP199 PULL199 EN PULL198 VDD sg13_hv_pmos w=0.3u l=10u
XUP200 PULL200 EN PULL199 VDD sg13_hv_pmos w=0.3u l=10u
XUP201 PULL201 EN PULL200 VDD sg13_hv_pmos w=0.3u l=10u
XUP202 PULL202 EN PULL201 VDD sg13_hv_pmos w=0.3u l=10u
XUP203 PULL203 EN PULL202 VDD sg13_hv_pmos w=0.3u l=10u
XUP204 PULL204 EN PULL203 VDD sg13_hv_pmos w=0.3u l=10u
XUP205 PULL205 EN PULL204 VDD sg13_hv_pmos w=0.3u l=10u
XUP206 PULL206 EN PULL205 VDD sg13_hv_pmos w=0.3u l=10u
XUP207 PULL207 EN PULL206 VDD sg13_hv_pmos w=0.3u l=10u
XUP208 PULL208 EN PULL207 VDD sg13_hv_pmos w=0.3u l=10u
XUP209 PULL209 EN PULL208 VDD sg13_hv_pmos w=0.3u l=10u
XUP210 PULL210 EN PULL209 VDD sg13_hv_pmos w=0.3u l=10u
XUP211 PULL211 EN PULL210 VDD sg13_hv_pmos w=0.3u l=10u
XUP212 PULL212 EN PULL211 VDD sg13_hv_pmos w=0.3u l=10u
XUP213 PULL213 EN PULL212 VDD sg13_hv_pmos w=0.3u l=10u
XUP214 PULL214 EN PULL213 VDD sg13_hv_pmos w=0.3u l=10u
XUP215 PULL215 EN PULL214 VDD sg13_hv_pmos w=0.3u l=10u
XUP216 PULL216 EN PULL215 VDD sg13_hv_pmos w=0.3u l=10u
XUP217 PULL217 EN PULL216 VDD sg13_hv_pmos w=0.3u l=10u
XUP218 PULL218 EN PULL217 VDD sg13_hv_pmos w=0.3u l=10u
XUP219 PULL219 EN PULL218 VDD sg13_hv_pmos w=0.3u l=10u
XUP220 PULL220 EN PULL219 VDD sg13_hv_pmos w=0.3u l=10u
XUP221 PULL221 EN PULL220 VDD sg13_hv_pmos w=0.3u l=10u
XUP222 PULL222 EN PULL221 VDD sg13_hv_pmos w=0.3u l=10u
XUP223 PULL223 EN PULL222 VDD sg13_hv_pmos w=0.3u l=10u
XUP224 PULL224 EN PULL223 VDD sg13_hv_pmos w=0.3u l=10u
XUP225 PULL225 EN PULL224 VDD sg13_hv_pmos w=0.3u l=10u
XUP226 PULL226 EN PULL225 VDD sg13_hv_pmos w=0.3u l=10u
XUP227 PULL227 EN PULL226 VDD sg13_hv_pmos w=0.3u l=10u
XUP228 PULL228 EN PULL227 VDD sg13_hv_pmos w=0.3u l=10u
XUP229 PULL229 EN PULL228 VDD sg13_hv_pmos w=0.3u l=10u
XUP230 PULL230 EN PULL229 VDD sg13_hv_pmos w=0.3u l=10u
XUP231 PULL231 EN PULL230 VDD sg13_hv_pmos w=0.3u l=10u
XUP232 PULL232 EN PULL231 VDD sg13_hv_pmos w=0.3u l=10u
XUP233 PULL233 EN PULL232 VDD sg13_hv_pmos w=0.3u l=10u
XUP234 PULL234 EN PULL233 VDD sg13_hv_pmos w=0.3u l=10u
XUP235 PULL235 EN PULL234 VDD sg13_hv_pmos w=0.3u l=10u
XUP236 PULL236 EN PULL235 VDD sg13_hv_pmos w=0.3u l=10u
XUP237 PULL237 EN PULL236 VDD sg13_hv_pmos w=0.3u l=10u
XUP238 PULL238 EN PULL237 VDD sg13_hv_pmos w=0.3u l=10u
XUP239 PULL239 EN PULL238 VDD sg13_hv_pmos w=0.3u l=10u
XUP240 PULL240 EN PULL239 VDD sg13_hv_pmos w=0.3u l=10u
XUP241 PULL241 EN PULL240 VDD sg13_hv_pmos w=0.3u l=10u
XUP242 PULL242 EN PULL241 VDD sg13_hv_pmos w=0.3u l=10u
XUP243 PULL243 EN PULL242 VDD sg13_hv_pmos w=0.3u l=10u
XUP244 PULL244 EN PULL243 VDD sg13_hv_pmos w=0.3u l=10u
XUP245 PULL245 EN PULL244 VDD sg13_hv_pmos w=0.3u l=10u
XUP246 PULL246 EN PULL245 VDD sg13_hv_pmos w=0.3u l=10u
XUP247 PULL247 EN PULL246 VDD sg13_hv_pmos w=0.3u l=10u
XUP248 PULL248 EN PULL247 VDD sg13_hv_pmos w=0.3u l=10u
XUP249 PULL249 EN PULL248 VDD sg13_hv_pmos w=0.3u l=10u
XUP250 EN EN PULL249 VDD sg13_hv_pmos w=0.3u l=10u

* EN latch
* Once the stack has lifted EN past the inverter's threshold, near an NMOS threshold, the
* keeper takes EN to the rail and holds a floating EN there. The long PMOS limits the
* inverter's through current while EN passes slowly. Four long keeper devices in series
* give about a microamp, so EN and the stack's gates rise over microseconds.
XLP ENB EN VDD VDD sg13_hv_pmos w=0.3u l=10u
XLN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u
XLK1 KEEP1 ENB VDD VDD sg13_hv_pmos w=0.3u l=10u
XLK2 KEEP2 ENB KEEP1 VDD sg13_hv_pmos w=0.3u l=10u
XLK3 KEEP3 ENB KEEP2 VDD sg13_hv_pmos w=0.3u l=10u
XLK4 EN ENB KEEP3 VDD sg13_hv_pmos w=0.3u l=10u

* negative clamp
* A power-down with EN released leaves the MIM charged, so it drags EN below VSS.
* This device catches EN about half a volt below ground, where the keeper can lift
* it within nanoseconds of a zap.
XCL VDD VSS EN VSS sg13_hv_nmos w=2u l=0.45u

* zap coupling
* 1 pF, 20 times the 50 fF of EN wiring, keeps EN near VDD through a zap
XC VDD EN cap_cmim w=25.8u l=25.8u

.ends patch_enable
