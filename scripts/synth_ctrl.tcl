# Synthesis of ctrl to sg13g2 cells

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build $root/build/ctrl

# Keep out the cells that the kit's flow platform does not use
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
  lappend dont_use -dont_use $cell
}

file mkdir $build

# Load the cell library and the design
yosys read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
yosys read_slang --std 1800-2017 --top ctrl $root/rtl/ctrl.sv
yosys hierarchy -check -top ctrl

# Refuse combinational loops
# An incomplete assignment in always_comb comes out of read_slang as a loop
# rather than a latch, and later passes can hide it.
yosys proc
yosys check -assert

# Run generic synthesis
yosys synth -top ctrl -flatten
yosys opt_clean -purge

# Refuse latches, which dfflibmap would otherwise map to kit latches
yosys select -assert-none {t:$_DLATCH*} {t:$_SR_*}

# Map flip-flops
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt

# Map logic for delay
# The stock delay script of abc leaves the segment terms on size-1 cells with
# a fan-out of eight, near 0.9 ns in the slow Liberty. A round of SOP balancing
# followed by buffering and upsizing brings the code-to-en path near 0.6 ns.
set script [open $build/abc.script w]
puts $script [join {
  {&get -n} {&st} {&dch} {&nf}
  {&st} {&syn2} {&if -g -K 6} {&synch2} {&nf} {&put}
  {buffer -c} {topo} {stime -c} {upsize -c} {dnsize -c}
} "\n"]
close $script

# Load each en with about one driver NAND input (3.5 fF)
set constr [open $build/abc.constr w]
puts $constr "set_driving_cell sg13g2_buf_4"
puts $constr "set_load 0.0035"
close $constr

yosys abc -liberty $liberty -constr $build/abc.constr -script $build/abc.script {*}$dont_use
yosys opt_clean -purge

# Tie constants and buffer port feedthroughs
yosys setundef -zero
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# Refuse unmapped cells
yosys select -assert-none {t:$*}
yosys check -assert

# Report and write the netlist
yosys tee -o $build/ctrl_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $build/ctrl_synth.v
