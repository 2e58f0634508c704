CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: typ check test signoff sweep datasheet block layout crossings code1 fullscale clean

# Band-pass f0 and Q from .ac, and the envelope from a transient, at tt
typ: layout
	signoff sim signoff/pawl_biquad.toml ac --corner tt --samples 0 | grep -E '^(ac tt|row)'
	signoff sim signoff/pawl_biquad.toml channel --corner tt --samples 0 | grep -E '^(channel tt|row)'

check: test signoff
	$(MAKE) sweep CORNER=tt PARAMETERS=build/signoff/pawl_biquad/spec/model/tt/model.json

test:
	$(PYTHON) -m pytest -q tests

# The drawn cells, each in an empty folder of its own, because Magic would load a stale cell saved
# by an earlier run. make layout CELLS=rectifier draws one.
CELLS := biquad_core rectifier
layout:
	@for cell in $(CELLS); do \
		rm -rf build/layout/$$cell build/layout/$$cell.gds; \
		mkdir -p build/layout/$$cell; \
		(cd build/layout/$$cell && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$$cell.tcl < /dev/null > magic.log 2>&1); \
		if grep -q 'Error' build/layout/$$cell/magic.log; then grep 'Error' build/layout/$$cell/magic.log; exit 1; fi; \
		test -s build/layout/$$cell/$$cell.gds || { echo "no GDS written for $$cell, see build/layout/$$cell/magic.log"; exit 1; }; \
		mv build/layout/$$cell/$$cell.gds build/layout/$$cell.gds; \
		echo "build/layout/$$cell.gds"; \
	done

# Every configuration, whole. OPEN passes here and the pending list is printed after it.
signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; code=$$?; \
		cat build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# f0 and Q at all 31 codes, transistors on the extracted core beside the model, in
# doc/sweep_$(CORNER).csv. CI runs it at tt; make sweep CORNER=ss_cold and CORNER=ff_hot run outside CI.
# In make check it takes the model that the sign-off run has just built at tt.
PARAMETERS ?=
sweep: layout
	@mkdir -p build/sweep
	$(PYTHON) scripts/sweep.py --corner $(CORNER) $(if $(PARAMETERS),--parameters $(PARAMETERS)) > build/sweep/$(CORNER).csv
	cat build/sweep/$(CORNER).csv
	cp build/sweep/$(CORNER).csv doc/sweep_$(CORNER).csv

# The datasheet's plots in doc/ from the sweep at tt, the envelope against input peak at codes 4
# and 31, and the noise spectrum at code 4. Needs matplotlib; outside CI. After make check,
# PARAMETERS=build/signoff/pawl_biquad/spec/model/tt/model.json spares a second model bench run.
ENVELOPE_PEAKS := 0.05n,0.1n,0.2n,0.3n,0.5n,0.7n,1n,1.5n,2n,3n
PYTHON_EXE ?= python3
datasheet: sweep
	signoff sim bench/crossings.toml envelope --corner tt --samples 0 --at code=4,31 --at ipk=$(ENVELOPE_PEAKS) \
		--out build/datasheet/envelope > build/datasheet-envelope.log; status=$$?; cat build/datasheet-envelope.log; exit $$status
	signoff sim signoff/pawl_biquad.toml noise --corner tt --samples 0 --out build/datasheet/noise > build/datasheet-noise.log; \
		cat build/datasheet-noise.log; grep -q '^noise tt:' build/datasheet-noise.log
	$(PYTHON) scripts/plots.py
	$(PYTHON_EXE) scripts/layout_png.py

# One bench of bench/crossings.toml at one corner, through signoff's header and netlist:
# make block BENCH=rectifier CORNER=ss_cold
BENCH ?= rectifier
block: layout
	signoff sim bench/crossings.toml $(BENCH) --corner $(CORNER) --samples 0 -j 1 --out build/blocks/$(BENCH)

# RUNS OUTSIDE CI
# Each block's bench once at the crossings of the ranges
CROSSINGS := ss_1v62_70c,ss_1v98_0c,ff_1v62_0c,ff_1v62_70c,sf,fs,ss_cap_low,ff_cap_high
crossings: layout
	@mkdir -p build
	signoff sim bench/crossings.toml cf ota core bias_dac rectifier loop ac startup offset servo_loop rectifier_loop channel thd --corner $(CROSSINGS) --samples 0 --out build/crossings > build/crossings.log; \
	status=$$?; cat build/crossings.log; exit $$status

# The channel at code 1 over the mismatch seeds
code1: layout
	@mkdir -p build
	signoff sim bench/crossings.toml code1 code1_offset --corner tt --out build/code1 > build/code1.log; \
	status=$$?; cat build/code1.log; exit $$status

# Input peak for -30 dB THD at codes 1, 2, 4, 8, 16, 24 and 31, kept in doc/fullscale_tt.csv
fullscale: layout
	$(PYTHON) scripts/fullscale.py > build/fullscale_tt.csv
	cp build/fullscale_tt.csv doc/fullscale_tt.csv

clean:
	rm -rf build spec
