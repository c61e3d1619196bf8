# Yosys (yosys -c): synthesize tests/cases/block_top.v onto OUR gate cells.
# env: RTL, LIB (our Liberty), KITLIB (kit Liberty: flip-flop only), OUT (netlist .v),
#      WICKV (our Verilog models, read as blackboxes for the spares), SPARES (extra .v or "")
yosys -import
set e $::env(LIB)
read_verilog -lib $::env(WICKV)
read_liberty -lib $::env(KITLIB)
read_verilog -sv $::env(RTL)
hierarchy -check -top block_top
synth -top block_top -flatten
# Flip-flops: we have none of our own -> the kit's plain D flop sky130_fd_sc_hd__dfxtp_1 only.
dfflibmap -liberty $::env(KITLIB)
opt_clean
# Logic: only our INV/NAND2/NOR2/AOI21/OAI21 (every other cell is absent from our Liberty).
# Our library has no buffer cell, so ABC's default &nf mapper cannot run (it needs a buffer);
# classic area/delay mapping instead.
abc -liberty $e -script {+strash;dc2;dretime;strash;dch,-f;map,-a;topo}
opt_clean
# Constants -> our tie cells.
hilomap -singleton -hicell wicktap__tiehi_1 HI -locell wicktap__tielo_1 LO
setundef -zero
splitnets
opt_clean -purge
stat -liberty $e
check -assert
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
puts "SYNTH-DONE"
