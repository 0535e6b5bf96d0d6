* drivers.inc: the on-chip-like driver that feeds HIT, CLK and CLKC in benches
* Two inverters of kit devices, a 4x buffer's output stage, from the bench's
* own rail VDRV at the corner's supply, so its current is not the IP's.
.subckt bench_drv VDRV VSS A Y
XMP1 AN A VDRV VDRV sg13_lv_pmos w=1u l=0.13u
XMN1 AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP2 Y AN VDRV VDRV sg13_lv_pmos w=4u l=0.13u ng=2   ; 4x output stage
XMN2 Y AN VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends bench_drv
