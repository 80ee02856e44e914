AlgebraicRef buffer loop gain over load capacitance and resistance
.include ../ip/bias_gen.spice
.include ../ip/ctrl.spice
.include ../ip/ztc_core.spice
.include ../ip/ota.spice
.include ../ip/test_mux.spice

VDD vdd 0 dc {vdd}
* pins through 1 kOhm, untrimmed code 8, test mux off
VEN drive_en 0 {vdd}
REN drive_en en 1k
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
xbias vdd 0 pb pd pd_b bias_gen
xctrl vdd 0 en trim3 trim2 trim1 trim0 tsel1 tsel0 trim_on3 trim_on2 trim_on1 trim_on0
+ trim_off3 trim_off2 trim_off1 trim_off0 sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b pd pd_b ctrl
xcore vdd 0 pb vn vp vc trim_on3 trim_on2 trim_on1 trim_on0 trim_off3 trim_off2 trim_off1 trim_off0 ztc_core
xota vdd 0 pb vc feedback vref pd ota
xmux vdd 0 pb vn vp tpin sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b test_mux

VINJECT feedback vref dc 0 ac 1

* loads, rated values until the sweep alters them
CTESTER tpin 0 10p
CLOAD vref 0 20p
RLOAD vref 0 1meg

* one loop record per load, loop_r<ohm>_c<farad>.txt
* 1e12 ohm stands for an open output
* the margin falls with capacitance and rises with resistance, so the rated range is swept on its
* edges and each 55 degree limit along its worst edge
.control
set num_threads=1

* rated edges at 1 MOhm, and on to the 55 degree crossing in capacitance
foreach rload 1e6
  alter RLOAD $rload
  foreach cload 1e-12 5e-12 1e-11 2e-11 3e-11 4e-11 5e-11 7e-11 1e-10 1.5e-10
    alter CLOAD $cload
    ac dec 40 1 100meg
    wrdata loop_r{$rload}_c{$cload}.txt -v(vref)/v(feedback)
    destroy all
  end
end

* rated edges at 10 MOhm and open
foreach rload 1e7 1e12
  alter RLOAD $rload
  foreach cload 1e-12 5e-12 1e-11 2e-11
    alter CLOAD $cload
    ac dec 40 1 100meg
    wrdata loop_r{$rload}_c{$cload}.txt -v(vref)/v(feedback)
    destroy all
  end
end

* down to the 55 degree crossing in resistance at 20 pF
foreach cload 2e-11
  alter CLOAD $cload
  foreach rload 3e5 2e5 1.5e5 1.2e5 1e5 7e4 5e4
    alter RLOAD $rload
    ac dec 40 1 100meg
    wrdata loop_r{$rload}_c{$cload}.txt -v(vref)/v(feedback)
    destroy all
  end
end
.endc
.end
