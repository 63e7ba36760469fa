yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/bpf_ctrl
if {[info exists ::env(BPF_CTRL_OUT)]} { set out $::env(BPF_CTRL_OUT) }

read_liberty -lib $liberty
read_slang rtl/bpf_ctrl.sv
synth -top bpf_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants become tie cells, so that no net of the netlist is a bare rail
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
check -assert
stat -liberty $liberty

write_json $out/bpf_ctrl.json
write_verilog -noattr $out/bpf_ctrl.v
