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
check: test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Each bench at the typical corner, then one table of every row it reached.
table: netlist
	for bench in $(BENCHES); do signoff sim signoff/aster_bank.toml $$bench --corner tt || exit 1; done
	awk 'FNR <= 2 && NR > 2 { next } { print }' $(foreach bench,$(BENCHES),build/signoff/aster_bank.sim.$(bench)/spec/table.md)
