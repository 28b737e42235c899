CONFIG := signoff/patch.toml
BENCH ?= hbm
CORNER ?= tt
JOBS ?= 8

.PHONY: all sim zap test signoff check clean

# Nothing is drawn yet, so the schematics are the whole build.
all:

# one bench at one corner, no mismatch samples
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)_$(CORNER)

# 2 kV zap at tt
zap:
	@signoff sim $(CONFIG) hbm --corner tt --samples 0 --out build/sim/zap | grep -o 'peak_rail_v=[^,]*'

test:
	python3 -m unittest discover -s tests -t . -v

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

check: test signoff

clean:
	rm -rf build
