# SYNTHESIS ONTO sky130_fd_sc_hd
# The typical liberty view only chooses the cells. Leakage comes from the
# cells' SPICE in the supply bench, and timing is not judged here.
set liberty $::env(LIBERTY)

yosys read_liberty -lib $liberty
yosys read_slang rtl/wakeup_qualifier.sv --top wakeup_qualifier
yosys hierarchy -check -top wakeup_qualifier
yosys synth -top wakeup_qualifier -flatten
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $::env(NETLIST)
