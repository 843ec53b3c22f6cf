PDK_ROOT ?= /opt/pdk
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE = $(STDCELL)/spice/sg13g2_stdcell.spice
SEQUENCER_PORTS = BAND1 BAND0 TEST STEP RST_N EN_1G9 EN_2G4 EN_3G5 EN_5G2 \
	CAP_LO_EN CAP_HI_EN BUF_LO_EN BUF_HI_EN G_B G_C G_D DET_EN DET_EN_N

.PHONY: netlist clean

netlist: build/lna_sequencer.spice

SYNTHESIS = read_slang rtl/lna_sequencer.sv; \
	synth -flatten -top lna_sequencer; \
	dfflibmap -liberty $(LIBERTY); \
	abc -liberty $(LIBERTY); \
	opt_clean -purge; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	insbuf -buf sg13g2_buf_1 A X; \
	opt_clean -purge; \
	stat -liberty $(LIBERTY); \
	write_json build/lna_sequencer.json

# Run yosys with TMPDIR=/tmp because its abc can hang under a long TMPDIR.
# insbuf puts a buffer where two ports would share a net, which a SPICE subcircuit cannot express.
build/lna_sequencer.json: rtl/lna_sequencer.sv
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/lna_sequencer.yosys.log -p '$(SYNTHESIS)'

build/lna_sequencer.spice: build/lna_sequencer.json aster/netlist.py
	python3 -m aster.netlist $< --kit $(CELL_SPICE) --source rtl/lna_sequencer.sv \
		--ports '$(SEQUENCER_PORTS)' -o $@

clean:
	rm -rf build

BENCHES = band_1g9 band_2g4 band_3g5 band_5g2 power function detector

.PHONY: test check table

test: netlist
	python3 -m pytest -q tests

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Every configuration runs even after one fails, so that one run reports them all.
check: test layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Each bench at the typical corner, then one table of every row it reached.
table: netlist
	for bench in $(BENCHES); do signoff sim signoff/aster_bank.toml $$bench --corner tt || exit 1; done
	awk 'FNR <= 2 && NR > 2 { next } { print }' $(foreach bench,$(BENCHES),build/signoff/aster_bank.sim.$(bench)/spec/table.md)

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

.PHONY: layout

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/aster_core.py build/layout

# Crossings of the supply, temperature and process ranges, one run of each block's shortest bench.
# Benches of the drawn blocks join CROSSING_BENCHES as they are written.
CROSSING_CONFIG = benches/crossings.toml
CROSSING_CORNERS = ss_cold_typical ff_hot_low ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs
CROSSING_BENCHES = band_1g9 band_2g4 band_3g5 band_5g2 bias_loop detector

.PHONY: crossings

# Every run empties its bench's folder, so each log is kept in build/crossings before the next corner.
# A run that fails is listed and the loop goes on, so that every corner is recorded.
crossings: netlist
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		rm -f build/crossings/$$bench.*; \
		for corner in $(CROSSING_CORNERS); do \
			/usr/bin/time -f '%e s' -o build/crossings/$$bench.$$corner.time \
				signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0 \
				> build/crossings/$$bench.$$corner.log 2>&1 \
				|| touch build/crossings/$$bench.$$corner.failed; \
		done; \
	done
	grep -H '^row' $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).*.log) || true
	ls build/crossings/*.failed 2>/dev/null || true

# Width of the three input switches at the typical corner, each width in its own copy of the project.
# Fingers stay 5 um wide, and the gate coils stay as tuned for 160 um.
SWITCH_WIDTHS = 80 120 160 200 240
SWITCH_FIGURES = rfin_switch_ff s11_db nf_db s21_db

.PHONY: switch-sweep

switch-sweep: netlist
	for width in $(SWITCH_WIDTHS); do \
		copy=build/switch_sweep/w$$width; \
		rm -rf $$copy; \
		mkdir -p $$copy/build; \
		tar -cf - --exclude=./build --exclude=./.git . | tar -xf - -C $$copy; \
		cp build/lna_sequencer.spice $$copy/build/; \
		sed -i -E "/^xsw/s/ w=[0-9.]+u l=0.13u ng=[0-9]+/ w=$${width}u l=0.13u ng=$$((width / 5))/" $$copy/circuit/lna_input_switch.sp; \
		test $$(grep -c " w=$${width}u l=0.13u ng=$$((width / 5))" $$copy/circuit/lna_input_switch.sp) = 3 || exit 1; \
		for bench in band_5g2 band_3g5; do \
			(cd $$copy && signoff sim signoff/aster_bank.toml $$bench --corner tt --samples 0) \
				> $$copy/build/$$bench.log 2>&1 || exit 1; \
		done; \
	done
	for bench in band_5g2 band_3g5; do \
		echo "$$bench at tt, schematic"; \
		{ echo "width_um $(SWITCH_FIGURES)"; for width in $(SWITCH_WIDTHS); do \
			awk -v width=$$width -v names="$(SWITCH_FIGURES)" \
				'BEGIN { n = split(names, name) } $$2 == "=" { value[$$1] = $$3 } \
				END { line = width; for (i = 1; i <= n; i++) line = line " " (name[i] in value ? sprintf("%.3f", value[name[i]]) : "-"); print line }' \
				build/switch_sweep/w$$width/build/signoff/aster_bank.sim.$$bench/spec/$$bench/tt/run.log; \
		done; } | column -t; \
	done
