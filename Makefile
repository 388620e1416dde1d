# noon-vector make targets
# Every simulation goes through `signoff sim` (models, corner, seed); only SIGNOFF PASS is signed off.
PYTHON ?= python3
CONFIG := signoff/noon_vector.toml
STATE ?= 0
AMP ?= 0
SAMPLE ?= 7
VDD ?= 2.7
PRINCIPAL := 0,0 16,0 32,0 48,0 64,0 80,0 96,0 112,0
RTL := rtl/vm_encoder.sv rtl/vm_encoder_table.svh rtl/tb_codes.sv

.PHONY: all codes typ corners oppoint crossed mc trim table test signoff layout states clean
all: codes

# Static codes for the decks, from an Icarus run of the encoder, and the
# encoder compiled alone for d_cosim (job bench). Remade whenever the RTL or its table moves.
codes: build/codes/principal.inc build/codes/typ.inc build/logic/vm_encoder.vvp
build/codes/principal.inc: $(RTL) tools/encoder_codes.py
	$(PYTHON) -m tools.encoder_codes --states $(PRINCIPAL) --out $@
build/codes/typ.inc: $(RTL) tools/encoder_codes.py FORCE
	$(PYTHON) -m tools.encoder_codes --states $(STATE),$(AMP) --out $@.tmp
	{ cat $@.tmp; echo ".param typ_p=$(STATE) typ_a=$(AMP) typ_si={st$(STATE)_$(AMP)_si} typ_sq={st$(STATE)_$(AMP)_sq} typ_ci={st$(STATE)_$(AMP)_ci} typ_cq={st$(STATE)_$(AMP)_cq}"; } > $@
	rm -f $@.tmp
build/logic/vm_encoder.vvp: $(RTL) tools/encoder_codes.py
	$(PYTHON) -m tools.encoder_codes --vvp $@
FORCE:

# The whole modulator as transistors at 26 GHz, one state: make typ STATE=16 AMP=0
typ: codes
	signoff sim $(CONFIG) typ --corner tt
corners: codes
	signoff sim $(CONFIG) typ --corner tt,ss_cold,ss_hot,ff_cold

# The operating points the circuits' comments quote: four corners, and tt at VCC = 2.7 and 3.3 V
oppoint: codes
	signoff sim $(CONFIG) oppoint --corner tt,ss_cold,ss_hot,ff_cold --out build/oppoint/corners
	signoff sim $(CONFIG) oppoint --corner tt --at vdd=2.7,3.3 --out build/oppoint/vcc

# Each block's shortest bench at the crossed corners (corners/crossed.toml), outside CI:
# qtrange for vm_qap, headroom for vm_slice, rules for vm_bias, stab for vm_out
CROSSED := ss_cold_hv,ff_hot_lv,ssdev_bcspass,ffdev_wcspass
crossed: codes
	rc=0; for b in qtrange headroom rules stab; do signoff sim corners/crossed.toml $$b --corner $(CROSSED) --out build/crossed/$$b || rc=1; done; exit $$rc

# The fixed-seed mismatch run at the lowest supply, slow, -40 C: the trim on the ten samples
mc: codes
	signoff sim $(CONFIG) trim --corner ss_cold --samples 10 --at vdd=$(VDD)

# The production trim on one mismatch sample: make trim SAMPLE=7
trim: codes extracted
	$(PYTHON) -m trim --corner ss_cold --sample $(SAMPLE)

# Every phase state and the amplitude states of p = 0 and 48 on transistors, before and after
# trim: make sweep CORNER=ss_cold SAMPLES=10 (SAMPLES=0 for the corner's nominal models)
CORNER ?= ss_cold
SAMPLES ?= 10
JOBS ?= 4
.PHONY: sweep
sweep: codes extracted
	$(PYTHON) -m sweep --corner $(CORNER) --samples $(SAMPLES) --jobs $(JOBS)

# The encoder's table from one AC code sweep of the I slice in the whole macro. tt is the corner
# whose G(code) phase lies nearest the mean of ss_hot's and ff_cold's (0.24 deg RMS over codes 2 to 62).
TABLE_CORNER := tt
table:
	signoff sim $(CONFIG) slice_sweep --corner $(TABLE_CORNER) --out build/table
	{ echo "# GENERATED from the run log of benches/slice_sweep.sp (signoff sim $(CONFIG) slice_sweep --corner $(TABLE_CORNER)) by 'make table': do not edit."; \
	  echo "# G(code): differential RFOUT volts per volt of Vs/2, 26 GHz, $(TABLE_CORNER), I slice at the code with its sign positive, Q slice at 0, GT = 16, QT = 8."; \
	  echo "code,re,im"; \
	  grep '^gcode' build/table/spec/slice_sweep/$(TABLE_CORNER)/run.log | awk '{print $$2","$$3","$$4}'; } > rtl/data/slice_sweep_$(TABLE_CORNER).csv
	test $$(grep -c '^[0-9]' rtl/data/slice_sweep_$(TABLE_CORNER).csv) -eq 64
	$(PYTHON) tools/gen_table.py rtl/data/slice_sweep_$(TABLE_CORNER).csv rtl/vm_encoder_table.svh

# The project's own tests (encoder in Icarus, trim procedure)
test: codes
	$(PYTHON) -m pytest -q tests

# The sign-off check, whole
signoff: codes
	signoff run $(CONFIG)

# The drawn core's netlist for the standalone trim and sweep, as the sign-off run extracts it
.PHONY: extracted
extracted:
	$${PYTHON_EXE:-python3} layout/vm_slice.py
	signoff extract signoff/vm_slice.toml vm_slice

# The drawn core: its GDS and picture, then DRC, LVS, extraction and its headroom row
layout:
	$${PYTHON_EXE:-python3} layout/vm_slice.py
	signoff run signoff/vm_slice.toml

# Not built yet (signoff/pending lists it): fail rather than pretend
states:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
