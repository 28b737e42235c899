CONFIG := signoff/patch.toml
BENCH ?= hbm
CORNER ?= tt
JOBS ?= 8
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# The kit's PCells write a fixed file in the temporary folder as they load, so runs of KLayout
# in parallel, such as the builds of the planted faults, take turns.
PCELL_LOCK ?= /tmp/patch_sg13g2_pcells.lock
KLAYOUT := flock $(PCELL_LOCK) env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: all gds extract lef picture plots results sim zap test signoff check crossings sweep ratings clean

all: extract lef

# drawn cells, each on its own, then the whole clamp from them
gds:
	$(KLAYOUT) layout/patch_shunt.py
	$(KLAYOUT) layout/patch_detector.py
	$(KLAYOUT) layout/patch_enable.py
	$(KLAYOUT) layout/patch_driver.py
	$(KLAYOUT) layout/patch_clamp.py

# Magic gives the capacitance, the script the named fingers and the bus ladder
extract: gds
	signoff extract layout/patch_shunt_magic.toml patch_shunt
	python3 layout/extract_shunt.py build/gds/patch_shunt.gds build/extracted/patch_shunt.spice build/shunt/patch_shunt.spice

# abstract of the whole clamp, with its supply pins over the shunt
lef: gds
	python3 layout/lef.py build/gds/patch_clamp.gds build/lef/patch_clamp.lef

# layout pictures and the LEF's pins for the documentation
picture: gds lef
	$(KLAYOUT) layout/picture.py
	python3 -m plots.pins build/lef/patch_clamp.lef doc/patch_clamp_pins.png
	PICTURE_GDS=build/gds/patch_clamp.gds PICTURE_PNG=doc/patch_clamp_layout.png PICTURE_TOP_METALS=shown \
	  $(KLAYOUT) layout/picture.py

# datasheet plots, each from its own runs at three corners
PLOT_BENCHES := hbm ramp shunt_iv
PLOT_CORNERS := slow_hot,tt,fast_cold
PLOT_JOBS ?= 2

plots: all
	rm -rf build/plots
	for bench in $(PLOT_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(PLOT_CORNERS) --samples 0 -j $(PLOT_JOBS) --out build/plots/$$bench || exit 1; \
	done
	python3 -m plots.datasheet build/plots doc

# the datasheet's table of rows, from the last whole run of every configuration
results:
	python3 -m plots.results build/signoff doc/datasheet.rst $(CONFIGURATIONS_3V3)
	python3 -m plots.results build/signoff doc/datasheet.rst --table lv $(CONFIGURATIONS_LV)

# one bench at one corner, no mismatch samples
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)_$(CORNER)

# 2 kV zap at tt, against the limit of its row
ZAP_V := 2000

zap:
	@signoff sim $(CONFIG) hbm --corner tt --samples 0 --at zap_v=$(ZAP_V) --out build/sim/zap \
	  | python3 -m plots.zap signoff/patch.limits.toml hbm_typical

test:
	python3 -m unittest discover -s tests -t . -v

# Every configuration runs whole, even when one before it fails.
CONFIGURATIONS_3V3 := signoff/patch.toml signoff/patch_shunt.toml signoff/patch_detector.toml \
  signoff/patch_driver.toml signoff/patch_enable.toml signoff/patch_clamp.toml
CONFIGURATIONS_LV := signoff/patch_lv.toml
CONFIGURATIONS := $(CONFIGURATIONS_3V3) $(CONFIGURATIONS_LV)

signoff: all
	status=0; \
	for configuration in $(CONFIGURATIONS); do \
	  start=$$(date +%s); \
	  signoff run $$configuration -j $(JOBS) || status=1; \
	  echo "== $$configuration: $$(( $$(date +%s) - start )) s of wall time"; \
	done; \
	exit $$status

check: test signoff

# crossings that the corners skip, once and outside CI
# The doc is written whatever the verdict, so that a miss is recorded, and the target then
# fails with signoff's own status.
CROSSINGS_BENCHES := window disable enable_settle enable_toggle driver_threshold shunt_iv hbm ramp hbm_powered hbm_negative ripple
CROSSINGS_CORNERS := fast_hot_low,slow_cold_long,slow_hot_long,fast_cold_short,fast_hot_short
CROSSINGS_JOBS ?= 2

crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings
	status=0; \
	/usr/bin/time -f '%U s of user CPU and %e s of wall time' -o build/crossings/time.txt \
	  signoff sim crossings/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) \
	  --samples 0 -j $(CROSSINGS_JOBS) --out build/crossings/run > build/crossings/sim.log 2>&1 || status=$$?; \
	cat build/crossings/sim.log; \
	CROSSINGS_JOBS=$(CROSSINGS_JOBS) sh crossings/document.sh build/crossings > doc/crossings.rst; \
	exit $$status

# peak rail against zap level of each polarity, model and transistors, once and outside CI
# signoff's rows judge the 2 kV zap, so their misses at other levels don't stop the sweep. The
# sweep fails only when a figure is missing, and writes its table and plot whatever it finds.
SWEEP_CORNERS := tt,slow_cold,slow_hot,fast_cold,fast_hot
SWEEP_JOBS ?= 2

sweep: all
	rm -rf build/sweep
	mkdir -p build/sweep
	-signoff sim $(CONFIG) model --corner $(SWEEP_CORNERS) --samples 0 -j $(SWEEP_JOBS) --out build/sweep/model > build/sweep/model.log 2>&1
	-signoff sim $(CONFIG) hbm --corner $(SWEEP_CORNERS) --samples 0 -j $(SWEEP_JOBS) --at zap_v=1000,2000,3000,4000 \
	  --out build/sweep/hbm > build/sweep/hbm.log 2>&1
	-signoff sim $(CONFIG) hbm_negative --corner $(SWEEP_CORNERS) --samples 0 -j $(SWEEP_JOBS) \
	  --at zap_v=-1000,-2000,-3000,-4000 --out build/sweep/hbm_negative > build/sweep/hbm_negative.log 2>&1
	python3 -m model.sweep build/sweep doc/sweep.rst doc/sweep.png

# HBM levels and pulse curves at every corner on the drawn cells, once and outside CI
# signoff's rows judge the 2 kV zap, so their misses at other levels don't stop the run. The
# writer fails when any figure is missing, at any level or corner.
RATINGS_CORNERS := tt,slow_cold,slow_hot,fast_cold,fast_hot
RATINGS_LEVELS := 500,1000,1500,2000,2500,3000,3500,4000
RATINGS_NEGATIVE_LEVELS := -500,-1000,-1500,-2000,-2500,-3000,-3500,-4000
RATINGS_JOBS ?= 2

ratings: all
	rm -rf build/ratings
	mkdir -p build/ratings
	-signoff sim $(CONFIG) hbm --corner $(RATINGS_CORNERS) --samples 0 -j $(RATINGS_JOBS) --at zap_v=$(RATINGS_LEVELS) \
	  --out build/ratings/hbm > build/ratings/hbm.log
	-signoff sim $(CONFIG) hbm_negative --corner $(RATINGS_CORNERS) --samples 0 -j $(RATINGS_JOBS) \
	  --at zap_v=$(RATINGS_NEGATIVE_LEVELS) --out build/ratings/hbm_negative > build/ratings/hbm_negative.log
	-signoff sim $(CONFIG) hbm_powered --corner $(RATINGS_CORNERS) --samples 0 -j $(RATINGS_JOBS) --at zap_v=$(RATINGS_LEVELS) \
	  --out build/ratings/hbm_powered > build/ratings/hbm_powered.log
	-signoff sim ratings/ratings.toml tlp --corner $(RATINGS_CORNERS) --samples 0 -j $(RATINGS_JOBS) \
	  --out build/ratings/tlp > build/ratings/tlp.log
	-signoff sim ratings/ratings.toml vftlp --corner $(RATINGS_CORNERS) --samples 0 -j $(RATINGS_JOBS) \
	  --out build/ratings/vftlp > build/ratings/vftlp.log
	python3 -m plots.pulse build/ratings/tlp build/ratings/vftlp doc/tlp.png doc/vftlp.png
	python3 -m plots.ratings build/ratings doc/ratings.rst doc/datasheet.rst

clean:
	rm -rf build
