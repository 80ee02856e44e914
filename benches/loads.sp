AlgebraicRef buffer loop gain over load capacitance and resistance
.include ../ip/bias_gen.spice
.include ../ip/ctrl.spice
.include ../ip/ztc_core.spice
.include ../ip/ota.spice
.include ../ip/test_mux.spice

VDD vdd 0 dc {vdd}
* pins through 1 kOhm, untrimmed code 8, test mux off
VTRIM3 drive_trim3 0 {vdd}
RTRIM3 drive_trim3 trim3 1k
VTRIM2 drive_trim2 0 0
RTRIM2 drive_trim2 trim2 1k
VTRIM1 drive_trim1 0 0
RTRIM1 drive_trim1 trim1 1k
VTRIM0 drive_trim0 0 0
RTRIM0 drive_trim0 trim0 1k
VTSEL1 drive_tsel1 0 0
RTSEL1 drive_tsel1 tsel1 1k
VTSEL0 drive_tsel0 0 0
RTSEL0 drive_tsel0 tsel0 1k

* the top level, with the feedback wire broken by a series source as in the stability bench
xbias vdd 0 pb bias_gen
xctrl vdd 0 trim3 trim2 trim1 trim0 tsel1 tsel0 trim_on3 trim_on2 trim_on1 trim_on0
+ trim_off3 trim_off2 trim_off1 trim_off0 sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b ctrl
xcore vdd 0 pb vn vp vc trim_on3 trim_on2 trim_on1 trim_on0 trim_off3 trim_off2 trim_off1 trim_off0 ztc_core
xota vdd 0 pb vc feedback vref ota
xmux vdd 0 pb vn vp tpin sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b test_mux

VINJECT feedback vref dc 0 ac 1

* loads, rated values until the sweep alters them
CTESTER tpin 0 10p
CLOAD vref 0 20p
RLOAD vref 0 1meg

* one loop record per load, loop_r<ohm>_c<farad>.txt
* 1e12 ohm stands for an open output
.control
set num_threads=1
foreach rload 1e4 2e4 5e4 1e5 1.2e5 1.5e5 2e5 3e5 5e5 1e6 2e6 5e6 1e7 1e12
  alter RLOAD $rload
  foreach cload 1e-12 2e-12 5e-12 1e-11 1.5e-11 2e-11 3e-11 4e-11 5e-11 7e-11 1e-10 1.5e-10 2e-10
    alter CLOAD $cload
    ac dec 40 1 100meg
    wrdata loop_r{$rload}_c{$cload}.txt -v(vref)/v(feedback)
    destroy all
  end
end
.endc
.end
