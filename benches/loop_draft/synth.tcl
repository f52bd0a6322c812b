# ----------------------------------------------------------------------
# synth.tcl  draft SAR logic onto sg13g2_stdcell
# ----------------------------------------------------------------------
# yosys -c synth.tcl with LOGIC_JSON naming the netlist to write
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set here [file dirname [info script]]

yosys read_liberty -lib $liberty
yosys read_verilog -defer $here/sar8_logic_draft.v
yosys hierarchy -check -top sar8_logic_draft
yosys proc
yosys flatten
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty
yosys write_json $::env(LOGIC_JSON)
