# DRAWN ARRAY
# Also usable alone: make -f layout/layout.mk layout
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-picture

layout: build/layout/alym_array.gds

# Magic exits 0 even when the script stops on an error, so the GDS is removed first and
# must exist afterwards.
build/layout/alym_array.gds: layout/alym_array.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/alym_array.tcl < /dev/null
	test -s $@

layout-picture: build/layout/alym_array.gds layout/array_picture.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/array_picture.py \
		-rd gds=build/layout/alym_array.gds -rd png=doc/array_layout.png
