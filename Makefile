# petac: build and check.
#   make          build the SAR logic and run a conversion sweep at tt (prints
#                 each interval and its code, and the LSB)
#   make test     build everything from source, run the model's and the flow's
#                 pytest tests, and run signoff on every configuration in
#                 signoff/; the last line of each is the verdict
#   make tables   regenerate sizing/tables/ (ngspice sweeps, ~3 minutes)
#   make plots    regenerate doc/plots/conversion_tt.png (one conversion at tt)
#   make model-plots  the datasheet's curves from the last make test's run
#   make layout   draw the pump: build/layout/petac_pump.gds (make pump-netlist
#                 extracts it for the converter benches)
#   make cdac-layout  draw the DAC: build/layout/petac_cdac.gds (make
#                 cdac-netlist extracts it for the converter benches)
#   make crossings  each block's shortest bench at the crossing corners
#                 (outside CI; doc/crossings.md records the figures)

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sweep test pytest tables plots model-plots crossings clean
all: sweep

include rtl/rtl.mk
-include layout/layout.mk

sweep: rtl pump-netlist cdac-netlist
	$(SIGNOFF) sim signoff/petac.toml gain --corner tt

# the measurement code's own tests (model/, flow/)
pytest:
	python3 -m pytest -q -p no:cacheprovider tests

test: rtl rtl-test pytest pump-netlist cdac-netlist
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c; \
	done

tables:
	python3 sizing/mos_sweep.py
	python3 sizing/gate_delay.py

plots: rtl pump-netlist cdac-netlist
	$(SIGNOFF) sim signoff/petac.toml convtime --corner tt
	python3 doc/plots/plot_conversion.py build/signoff/petac.sim.convtime/spec/convtime/tt/conversion.txt doc/plots/conversion_tt.png

model-plots:
	python3 doc/plots/plot_model.py build/signoff/petac/spec/model/tt/model_curves.json build/signoff/petac/spec/values.csv doc/plots

CROSSING_BENCHES := pfd_block pump_block bias_block cdac_block comp_block
CROSSING_CORNERS := slow_cold_hv fast_hot_lv fast_cold ss_bcs ff_wcs
# signoff sim exits 1 when a row is missed (recorded, the loop goes on) and 2
# when a run can't be judged (the target fails).
crossings: rtl pump-netlist cdac-netlist
	@mkdir -p build/crossings
	@status=0; for b in $(CROSSING_BENCHES); do for c in $(CROSSING_CORNERS); do \
	  echo "== $$b $$c"; \
	  $(SIGNOFF) sim crossings/petac.toml $$b --corner $$c --out build/crossings/$$b.$$c; \
	  rc=$$?; [ $$rc -le 1 ] || { echo "== $$b $$c could not be judged (exit $$rc)"; status=1; break 2; }; \
	done; done > build/crossings/crossings.log 2>&1; \
	cat build/crossings/crossings.log; grep -c missed build/crossings/crossings.log | sed 's/$$/ rows missed/'; exit $$status

clean:
	rm -rf build
