Cherm TIA transimpedance
.include benches/tia_load.sp

* supplies, the TIA on its own source for power
VTIA vdd_tia 0 {vdd}
VBIAS vdd 0 {vdd}

* loaded TIA on its own supply for power
XLOAD vdd vdd_tia inp inn outp outn tia_load

* differential test current
IIN inn inp dc 0 ac 1
RIN inp inn 1meg

.control
set num_threads=1
option reltol=1e-4

* power from the operating point
echo "solving the operating point"
op
let tia_power_mw = -i(vtia)*v(vdd_tia)*1e3
echo "tia_power_mw = $&tia_power_mw"
let vout_cm = (v(outp)+v(outn))/2
let vin_cm = (v(inp)+v(inn))/2
let vcm_bias = v(xload.vcm)
echo "vcm_v = $&vcm_bias"
echo "out_cm_v = $&vout_cm"
echo "in_cm_v = $&vin_cm"

* transimpedance at the IF bins
echo "sweeping the transimpedance"
ac dec 50 1k 3g
let zt = v(outp)-v(outn)
let zt_mag = mag(zt)
let zt_dc = zt_mag[0]
let zt_ph0 = cph(zt)
let ph0 = zt_ph0[0]
echo "zt_dc_ohm = $&zt_dc"
meas ac zt_bin2_ohm find zt_mag at=10.9375e6
meas ac zt_bin3_ohm find zt_mag at=16.40625e6
meas ac zt_bin5_ohm find zt_mag at=27.34375e6
let phdeg = (cph(zt) - ph0)*180/pi
meas ac if_bin2_deg find phdeg at=10.9375e6
meas ac if_bin3_deg find phdeg at=16.40625e6
meas ac if_bin5_deg find phdeg at=27.34375e6
let if_bin2_db = 20*log10(zt_bin2_ohm/zt_dc)
let if_bin3_db = 20*log10(zt_bin3_ohm/zt_dc)
let if_bin5_db = 20*log10(zt_bin5_ohm/zt_dc)
echo "if_bin2_db = $&if_bin2_db"
echo "if_bin3_db = $&if_bin3_db"
echo "if_bin5_db = $&if_bin5_db"
meas ac corner_hz when zt_mag=0.7071*zt_dc fall=1
let if_corner_mhz = corner_hz/1e6
echo "if_corner_mhz = $&if_corner_mhz"
rusage all

* report the simulator's own CPU time, which its usage report does not give
set simulator = $$
echo "simulator process status:"
shell cat /proc/$simulator/stat
.endc
.end
