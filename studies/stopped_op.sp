* Stopped clock at DC: VBB leakage of the converter schematic with CLK held
.include ../models.inc
.include ../leaves/nonoverlap_n.spice
.include ../leaves/nonoverlap_p.spice
.include ../leaves/level_shifter_n.spice
.include ../leaves/level_shifter_p.spice
.include ../leaves/switch_driver_n.spice
.include ../leaves/switch_driver_p.spice
.include ../leaves/switch_n_finger.spice
.include ../leaves/switch_p_finger.spice
.include ../leaves/booster_n.spice
.include ../leaves/booster_p.spice
.include ../leaves/mim_unit.spice
.include ../blocks/converter_2to1/converter_2to1.spice
.param vbb=1.1 level=1 vout=0.55 vboost=1.3

* Hold CLK, VOUT and VBOOST.
* VBOOST must be held because only the running booster keeps it up, and at DC it falls to ground.
* VOUT must be held too, since the held VBOOST would otherwise feed it through the booster pair.
vbb bb 0 {vbb}
vclk clk 0 {level*vbb}
vout out 0 {vout}
vboost xdut.vboost 0 {vboost}
xdut bb 0 clk out converter_2to1

.control
set num_threads=1
foreach count 1 0
  foreach held 0 0.1 0.275 0.55
    alterparam level = $count
    alterparam vout = $held
    reset
    op
    let iin_na = -i(vbb)/1n
    echo "level = $count vout_v = $held iin_na = $&iin_na"
  end
end
.endc
.end
