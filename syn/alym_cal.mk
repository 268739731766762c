CAL_KIT := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
CAL_PORTS := CLK RST_N Q[0:15] CE FSEL TAP[0:2] READY FAIL

# The script reads the Liberty under a fixed name because Yosys scripts do not expand variables.
build/syn/stdcell_typ.lib: $(CAL_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	@mkdir -p build/syn
	ln -sf $< $@

build/syn/alym_cal.v: rtl/alym_cal.sv syn/alym_cal.ys build/syn/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/syn/alym_cal.log syn/alym_cal.ys
	@grep -E 'cells$$|sg13g2_dfrbpq_1' build/syn/alym_cal.stat

build/netlist/alym_cal.spice: build/syn/alym_cal.v tools/verilog_to_spice.py
	@mkdir -p build/netlist
	$(PYTHON) tools/verilog_to_spice.py --cells $(CAL_KIT)/spice/sg13g2_stdcell.spice \
		--top alym_cal --ports '$(CAL_PORTS)' -o $@ $<
