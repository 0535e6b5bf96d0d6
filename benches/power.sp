* power: every supply and reference at 5 MS/s, PCODE 22, CLK running
* Hits 1 ns before the CLK edges at 114.5 and 314.5 ns; the average is taken
* over the whole period 113-313 ns, with CLK running from 102 ns (before it
* CLK only costs simulation time). VDD's power includes the 10 uA IBIAS.
* Each reference is taken at its source, so its series resistance counts.
* The SAR logic runs in d_cosim and draws no current from VDDD here: the
* post script (benches/power_total.py) adds its power from the synthesised
* netlist on the kit's cells at a 5 MS/s activity and prints total_uw.
.include benches/tdc_fixture.inc
.include benches/tdc_pcode22.inc
.param tclk=6.25n
VCLK clk 0 pulse(0 {vdd} {2n+16*tclk} 30p 30p 3.095n {tclk})
VCLKC clkc 0 pulse(0 {vdd} 5.7n 30p 30p 3.095n {tclk})
VEN en 0 pwl(0 0 5n 0 5.03n {vdd})
VHIT hit 0 pulse(0 {vdd} 113.5n 30p 30p 5n 200n 2)
.control
set num_threads=1
option method=trap
* codes and times only: reltol 5e-4 gave deadzone's codes of 1e-4 at 37%
* less CPU (its pump charge moved 0.2%, deadzone at tt)
option reltol=5e-4
save v(vdd) v(vcm_src) v(vrefp_src) v(vrefn_src) v(valid) v(ready) v(code) i(vdd) i(vvcm) i(vrp) i(vrn)
tran 50p 313.5n 0 500p
let pvdd = -v(vdd)*i(vdd)
let pvcm = -v(vcm_src)*i(vvcm)
let pvrp = -v(vrefp_src)*i(vrp)
let pvrn = -v(vrefn_src)*i(vrn)
meas tran avdd avg pvdd from=113n to=313n
meas tran avcm avg pvcm from=113n to=313n
meas tran avrp avg pvrp from=113n to=313n
meas tran avrn avg pvrn from=113n to=313n
* each rail counted by its magnitude: a reference that sinks current still
* costs its regulator that power
let total = (abs(avdd) + abs(avcm) + abs(avrp) + abs(avrn))*1e6
let uvdd = avdd*1e6
let uvcm = avcm*1e6
let uvrp = avrp*1e6
let uvrn = avrn*1e6
let vh = v(vdd)[0]/2
meas tran nvalid when v(valid)=$&vh rise=1
echo "vdd_uw = $&uvdd"
echo "vcm_uw = $&uvcm"
echo "vrefp_uw = $&uvrp"
echo "vrefn_uw = $&uvrn"
echo "analog_uw = $&total"
.endc
.end
