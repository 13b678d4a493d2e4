cin.sp  input capacitance of the core with the loop opened
* ------------------------------------------------------------------------------
* cin.sp  input capacitance of the core, loop opened
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include $ROOT/benches/la_input.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd      vdd       0         {vdd}
Vibsup   ibsup     0         2.5
Iib      ibsup     ibias     50u

* the DC values set the operating point, the edges only matter in transient
Ven      en_src    0         DC {vdd}  PWL(0 0 1n {vdd})
Ren      en_src    en_bias   1k
Vpre     pre_src   0         DC 0      PWL(0 {vdd} 1n 0)
Rpre     pre_src   precharge 1k
Vslow    slow_src  0         DC {vdd}
Rslow    slow_src  slow      1k

* ------------------------------------------------------------------------------
* Test source in place of the photodiode
* ------------------------------------------------------------------------------

* The source sits at the dark level of in, so the operating point is the
* closed-loop one. The 1 F capacitor then holds tia_out at AC ground, which
* opens the loop and leaves Rf as a plain conductance to ground.
Vin      in_src    0         DC 0 AC 1
Edc      in        in_src    xdut.tia_out 0 1
Copen    xdut.tia_out 0      1

* ------------------------------------------------------------------------------
* Circuit and load
* ------------------------------------------------------------------------------

Xdut     vdd 0 in out ibias en_bias precharge slow rx_analog
Xla      out vdd 0 la_input

.control
set num_threads=1
op
ac dec 10 10meg 1g

* capacitance from the quadrature part of the input current at 100 MHz
let cin = -imag(i(Vin)) / (2 * pi * frequency)
let cin_100m = -1
meas ac cin_100m find cin at=100e6
if cin_100m > 0
  let cin_ff = cin_100m * 1e15
  echo "cin_ff = $&cin_ff"
end
.endc

.end
