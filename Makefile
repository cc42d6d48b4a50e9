# Sharloop: the map of the project.
#   make sim        the main job: the whole channel converting at typical (levels bench), codes and errors
#   make test       what CI runs: the drawn core's GDS, the measurement tests, the sign-off of every row of the
#                   channel (signoff/sharloop.toml), then that of the drawn core alone (signoff/core.toml)
#   make layout     draw the comparator and the loop (layout/core.py): build/layout/*.gds, never committed
#   make pictures   the PNG of each drawn cell in docs/ (layout/png.py; committed)
#   make netlists   regenerate the array netlist and the retiming gate netlist (both committed)
#   make benches    regenerate the generated bench decks (committed)

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB_TYP  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON   ?= python3
CONFIG   := signoff/sharloop.toml
CORE     := signoff/core.toml
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: sim test pytest layout pictures signoff signoff-core signoff-run signoff-core-run netlists benches clean

sim: layout
	signoff sim $(CONFIG) levels --corner tt --samples 0
	@echo "== codes and errors of each of the 32 levels and the fine sweeps (the bench's post script):"
	@cat build/signoff/sharloop.sim.levels/spec/levels/tt/post.log

# both sign-offs run even when the first fails, so CI always prints both verdicts; the status is the worse one
test: layout pytest
	$(MAKE) --no-print-directory signoff-run; s=$$?; $(MAKE) --no-print-directory signoff-core-run || s=$$?; exit $$s

pytest:
	$(PYTHON) -m pytest -q measure

signoff: layout signoff-run

signoff-core: layout signoff-core-run

signoff-run:
	signoff run $(CONFIG)

signoff-core-run:
	signoff run $(CORE)

layout:
	$(KLAYOUT) -r layout/core.py

pictures: layout
	$(KLAYOUT) -r layout/png.py

netlists: cells/cdac.spice cells/retime_gates.spice

cells/cdac.spice: cells/gen_cdac.py
	$(PYTHON) cells/gen_cdac.py

rtl/build/retime_gates.json: rtl/retime.sv rtl/synth.ys
	mkdir -p rtl/build
	sed 's#{LIB}#$(LIB_TYP)#g' rtl/synth.ys > rtl/build/synth_run.ys
	cd rtl && TMPDIR=/tmp yosys -q -l build/synth.log build/synth_run.ys

cells/retime_gates.spice: rtl/build/retime_gates.json rtl/gates2spice.py
	$(PYTHON) rtl/gates2spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

benches: benches/levels.sp benches/carry.sp benches/speed60.sp benches/r1.sp

benches/levels.sp: measure/levels.py
	$(PYTHON) -m measure.levels deck $@ levels

benches/carry.sp: measure/levels.py
	$(PYTHON) -m measure.levels deck $@ carry

benches/speed60.sp: measure/levels.py
	$(PYTHON) -m measure.levels deck $@ speed60

clean:
	rm -rf build rtl/build

benches/r1.sp: measure/r1.py
	$(PYTHON) -m measure.r1 deck $@
