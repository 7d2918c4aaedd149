yosys -import

# abc hangs under a long TMPDIR, so keep its scratch directory short
set ::env(TMPDIR) /tmp

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set here [file dirname [file normalize [info script]]]
set build [expr {[info exists ::env(LOGIC_BUILD)] ? $::env(LOGIC_BUILD) : "$here/../../build/logic"}]
set build [file normalize $build]
file mkdir $build

# cells kept out of mapping
set dont_use {*lpflow* *probe* *clkbuf* *clkinv* *clkdly* *dlygate* *dlymetal* *_0 *sdf* *edf* *dlx* *dlr* *einv* *ebuf*}
set dont_use_args {}
foreach pattern $dont_use {
  lappend dont_use_args -dont_use $pattern
}

read_liberty -lib $liberty
read_slang $here/logic_load.sv
hierarchy -check -top logic_load
synth -flatten -top logic_load

dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
opt_clean -purge

check -assert
tee -o $build/logic_load.stat stat -liberty $liberty
# short public names for abc's cells and nets, the same in both netlists
yosys rename -enumerate
write_verilog -noattr -noexpr -nohex -nodec $build/logic_load.v
# -selected leaves out the Liberty cells, which read_liberty -lib added as blackboxes
write_json -selected $build/logic_load.json
