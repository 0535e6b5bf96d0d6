# layout.mk: the pump core's layout, included by the top Makefile (run from
# the project's root). Products go under build/layout/ and are never committed.
#
#   make layout        build/layout/petac_pump.gds from layout/petac_pump.py
#                      (the kit's PCells through KLayout, wired with gdstk)
#   make layout-plot   doc/plots/pump_layout.png from that GDS (KLayout)
#   make pump-netlist  the extracted pump with its fingers merged, which the
#                      converter benches simulate (signoff extract, then
#                      layout/reduce_fingers.py)
#   make cdac-layout   build/layout/petac_cdac.gds from layout/petac_cdac.py
#   make cdac-netlist  the extracted DAC, each bit's units one capacitor and
#                      the drivers' fingers merged (layout/merge_cdac.py)
#   make cdac-layout-plot  doc/plots/cdac_layout.png from that GDS (KLayout)
#
# Like rtl.mk, this file leaves make's default goal as it found it.

LAYOUT_BUILD := build/layout
layout_default_goal := $(.DEFAULT_GOAL)

.PHONY: layout layout-plot pump-netlist cdac-layout cdac-netlist cdac-layout-plot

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

cdac-layout: $(LAYOUT_BUILD)/petac_cdac.gds

$(LAYOUT_BUILD)/petac_cdac.gds: layout/petac_cdac.py layout/petac_pump.py layout/pcells.py layout/layout.mk
	@mkdir -p $(@D)
	python3 layout/petac_cdac.py $@

cdac-netlist: $(LAYOUT_BUILD)/petac_cdac_reduced.spice

$(LAYOUT_BUILD)/petac_cdac_reduced.spice: $(LAYOUT_BUILD)/petac_cdac.gds cells/petac_cdac.spice layout/merge_cdac.py layout/reduce_fingers.py
	$(SIGNOFF) extract signoff/petac_cdac.toml petac_cdac
	python3 layout/merge_cdac.py build/extracted/petac_cdac.spice $@

cdac-layout-plot: $(LAYOUT_BUILD)/petac_cdac.gds
	KLAYOUT_PATH=$${KLAYOUT_PATH:-$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout} \
	  klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=doc/plots/cdac_layout.png -rd width=900 -rd height=540

.DEFAULT_GOAL := $(layout_default_goal)
