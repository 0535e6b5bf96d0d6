# layout.mk: the pump core's layout, included by the top Makefile (run from
# the project's root). Products go under build/layout/ and are never committed.
#
#   make layout        build/layout/petac_pump.gds from layout/petac_pump.py
#                      (the kit's PCells through KLayout, wired with gdstk)
#   make layout-plot   doc/plots/pump_layout.png from that GDS (KLayout)
#   make pump-netlist  the extracted pump with its fingers merged, which the
#                      converter benches simulate (signoff extract, then
#                      layout/reduce_fingers.py)
#
# Like rtl.mk, this file leaves make's default goal as it found it.

LAYOUT_BUILD := build/layout
layout_default_goal := $(.DEFAULT_GOAL)

.PHONY: layout layout-plot pump-netlist

layout: $(LAYOUT_BUILD)/petac_pump.gds

$(LAYOUT_BUILD)/petac_pump.gds: layout/petac_pump.py layout/pcells.py layout/layout.mk
	@mkdir -p $(@D)
	python3 layout/petac_pump.py $@

pump-netlist: $(LAYOUT_BUILD)/petac_pump_reduced.spice

$(LAYOUT_BUILD)/petac_pump_reduced.spice: $(LAYOUT_BUILD)/petac_pump.gds cells/petac_pump.spice layout/reduce_fingers.py
	$(SIGNOFF) extract signoff/petac_pump.toml petac_pump
	python3 layout/reduce_fingers.py build/extracted/petac_pump.spice $@

layout-plot: $(LAYOUT_BUILD)/petac_pump.gds
	KLAYOUT_PATH=$${KLAYOUT_PATH:-$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout} \
	  klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=doc/plots/pump_layout.png

.DEFAULT_GOAL := $(layout_default_goal)
