* ------------------------------------------------------------------------------
* seq_harness.spice  sequencer in Icarus behind kit interface cells
* ------------------------------------------------------------------------------

.subckt seq_harness en clk en_bias precharge ready vdd vss

* ------------------------------------------------------------------------------
* Input cells
* ------------------------------------------------------------------------------

* The logic sees clk inverted and so runs on its falling edge, which only
* shifts the sequence by half a period.
Xclk_inv    clk_n         clk           vdd vss  sg13g2_inv_1
Xen_buf     en_in         en            vdd vss  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Sequencer logic
* ------------------------------------------------------------------------------

* d_cosim drives no output during the operating point, so every output starts
* low. The flip-flops stay unknown until a clock edge arrives with en low, so a
* bench must start the clock before it raises en.
Ainputs     [%vd(clk_n vss) %vd(en_in vss)]  [clk_d en_d]  seq_adc
Alogic      [clk_d en_d]  [en_bias_d precharge_d ready_d]  seq_logic
Aoutputs    [en_bias_d precharge_hold_d ready_d]
+           [%vd(en_bias_int vss) %vd(precharge_int vss) %vd(ready_int vss)]  seq_dac

* The RTL asserts precharge whenever en is low. The same OR is repeated here
* because XSPICE gates are solved at the operating point and d_cosim is not, so
* the operating point is the real power-down with precharge high. The logic
* seen in the transient is unchanged.
Aen_inv     en_d  en_low_d  seq_inv
Apre_or     [precharge_d en_low_d]  precharge_hold_d  seq_or

* Delays are those of kit gates and a flip-flop's clock to output, in place of
* the XSPICE default of 1 ns. The input thresholds are equal, so a slow edge
* never passes an unknown into the logic.
.model seq_adc   adc_bridge  in_low={vdd/2} in_high={vdd/2}
+                            rise_delay=20p fall_delay=20p
.model seq_logic d_cosim     simulation="ivlng" delay=150p
+                            sim_args=["$ROOT/build/rtl/rx_sequencer.vvp"]
.model seq_dac   dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2}
+                            t_rise=60p t_fall=60p input_load=1f
.model seq_inv   d_inverter  rise_delay=10p fall_delay=10p input_load=1f
.model seq_or    d_or        rise_delay=10p fall_delay=10p input_load=1f

* ------------------------------------------------------------------------------
* Output cells
* ------------------------------------------------------------------------------

Xbias_buf   en_bias       en_bias_int   vdd vss  sg13g2_buf_2
Xpre_buf    precharge     precharge_int vdd vss  sg13g2_buf_2
Xready_buf  ready         ready_int     vdd vss  sg13g2_buf_1

.ends seq_harness
