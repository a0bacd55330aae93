# ------------------------------------------------------------------
# synth.tcl   sram_ctrl to IHP SG13G2 standard cells
# ------------------------------------------------------------------

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth.tcl: PDK_ROOT is not set"
    exit 1
}

set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     build/rtl

if {![file exists $liberty]} {
    puts stderr "synth.tcl: no Liberty file at $liberty"
    exit 1
}
file mkdir $out

# yosys-abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp

# ==================================================================
# Read and elaborate
# ==================================================================

# blackbox cells give the JSON its pin directions
yosys read_liberty -lib $liberty
yosys read_slang rtl/sram_ctrl.sv
yosys synth -top sram_ctrl -flatten

# ==================================================================
# Map to cells
# ==================================================================

yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# ==================================================================
# Write
# ==================================================================

yosys check -assert
yosys tee -q -o $out/sram_ctrl_stat.txt stat -liberty $liberty
yosys write_json $out/sram_ctrl.json
yosys write_verilog -noattr $out/sram_ctrl_syn.v
