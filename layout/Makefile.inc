# FIA core layout: the GDS stays under build/, the picture goes to the datasheet

KLAYOUT ?= klayout
FIA_CORE_NETLIST ?= cells/fia_core.sp
# The kit's PCell library writes its preprocessed modules under the temporary folder by fixed names and
# deletes them after loading, so two layout runs at once (the planted faults' copies) broke each other in
# CI. Each clone gets a folder of its own under build/.
LAYOUT_TMP = $(abspath build/tmp/klayout)
LAYOUT_RUN = mkdir -p $(LAYOUT_TMP) && TMPDIR=$(LAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	$(KLAYOUT) -zz -rd netlist=$(FIA_CORE_NETLIST)

.PHONY: layout layout-image
layout: build/gds/fia_core.gds
layout-image: doc/fia_core_layout.png

build/gds/fia_core.gds: layout/fia_core.py $(FIA_CORE_NETLIST)
	mkdir -p $(@D)
	$(LAYOUT_RUN) -rd output=$@ -r layout/fia_core.py

doc/fia_core_layout.png: layout/fia_core.py $(FIA_CORE_NETLIST)
	mkdir -p build/gds
	$(LAYOUT_RUN) -rd output=build/gds/fia_core.gds -rd image=$@ -r layout/fia_core.py
