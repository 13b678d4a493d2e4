# ------------------------------------------------------------------------------
# synth_cells.tcl  sequencer mapped to kit cells for SPICE
# ------------------------------------------------------------------------------

yosys -import

set liberty $::env(SEQ_LIBERTY)

# cells as black boxes, then the RTL
read_liberty -lib $liberty
read_slang --top rx_sequencer $::env(SEQ_RTL)

# generic synthesis
synth -top rx_sequencer -flatten

# mapping to the typical Liberty
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
abc -liberty $liberty -dont_use sg13g2_sighold -dont_use sg13g2_lgcp_1
opt_clean -purge

# constants and port aliases become cells, so every net has one driver cell
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty
write_json $::env(SEQ_JSON)
