* ------------------------------------------------------------------------------
* seq_harness.spice  sequencer in Icarus behind kit interface cells
* ------------------------------------------------------------------------------

.include ../ip/por.spice

.subckt seq_harness en clk en_bias precharge slow ready vdd vss

* ------------------------------------------------------------------------------
* Input cells
* ------------------------------------------------------------------------------

* The logic sees clk inverted and so runs on its falling edge, which only
* shifts the sequence by half a period.
Xclk_inv    clk_n         clk           vdd vss  sg13g2_inv_1
Xen_buf     en_in         en            vdd vss  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Power-on reset
* ------------------------------------------------------------------------------

Xpor        vdd vss por_n  por

* ------------------------------------------------------------------------------
* Sequencer logic
* ------------------------------------------------------------------------------

* d_cosim drives no output during the operating point, so every output starts
* low. The por releases rst_n at the operating point, because vdd is already up.
Ainputs     [%vd(clk_n vss) %vd(en_in vss) %vd(por_n vss)]  [clk_d en_d rst_n_d]  seq_adc
Alogic      [clk_d clear_en_d rst_n_d]  [en_bias_d precharge_d slow_d ready_d]  seq_logic
Aoutputs    [en_bias_hold_d precharge_hold_d slow_hold_d ready_hold_d]
+           [%vd(en_bias_int vss) %vd(precharge_int vss) %vd(slow_int vss) %vd(ready_int vss)]  seq_dac

* Icarus starts the flip-flops unknown and sees no edge on an input set at time
* 0, and with en low the gated clock never runs, so they would stay unknown.
* The logic therefore sees en high from 1 ns to 2 ns, and the falling edge
* clears it as the power-up before the bench did. en_bias, slow and ready are
* held low from 0.5 ns to 3 ns, so the unknown outputs of that pulse never
* reach the analog.
Vclear      clear         vss  PWL(0 0  1n 0  1.01n {vdd}  2n {vdd}  2.01n 0)
Vmask       mask          vss  PWL(0 0  0.5n 0  0.51n {vdd}  3n {vdd}  3.01n 0)
Aclear      [%vd(clear vss) %vd(mask vss)]  [clear_d mask_d]  seq_adc
Aclear_or   [en_d clear_d]  clear_en_d  seq_or
Amask_inv   mask_d  mask_low_d  seq_inv
Abias_and   [en_bias_d mask_low_d]  en_bias_hold_d  seq_and
Aslow_and   [slow_d mask_low_d]  slow_hold_d  seq_and
Aready_and  [ready_d mask_low_d]  ready_hold_d  seq_and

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
.model seq_and   d_and       rise_delay=10p fall_delay=10p input_load=1f

* ------------------------------------------------------------------------------
* Output cells
* ------------------------------------------------------------------------------

Xbias_buf   en_bias       en_bias_int   vdd vss  sg13g2_buf_2
Xpre_buf    precharge     precharge_int vdd vss  sg13g2_buf_2
Xslow_buf   slow          slow_int      vdd vss  sg13g2_buf_1
Xready_buf  ready         ready_int     vdd vss  sg13g2_buf_1

.ends seq_harness
