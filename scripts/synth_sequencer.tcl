# Synthesis of the sequencer to sg13g2_stdcell (run from the repository root: yosys -c scripts/synth_sequencer.tcl)
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build build/sequencer
file mkdir $build

# Kit cells as black boxes
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# Generic synthesis
synth -top sequencer -flatten

# Technology mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean

check -assert
tee -o $build/sequencer_stat.txt stat -liberty $liberty
write_json $build/sequencer.json
