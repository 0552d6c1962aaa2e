* kempas_cdac: one side's binary cap_cmim array, top-plate sampled

* unit and doubling groups, every unit its own instance for mismatch
.subckt kempas_cdac_u1 TOP BOT
* 2 x 2 um unit, 6.3 fF with perimeter
XC1 TOP BOT cap_cmim w=2u l=2u
.ends

.subckt kempas_cdac_u2 TOP BOT
X1 TOP BOT kempas_cdac_u1
X2 TOP BOT kempas_cdac_u1
.ends

.subckt kempas_cdac_u4 TOP BOT
X1 TOP BOT kempas_cdac_u2
X2 TOP BOT kempas_cdac_u2
.ends

.subckt kempas_cdac_u8 TOP BOT
X1 TOP BOT kempas_cdac_u4
X2 TOP BOT kempas_cdac_u4
.ends

.subckt kempas_cdac_u16 TOP BOT
X1 TOP BOT kempas_cdac_u8
X2 TOP BOT kempas_cdac_u8
.ends

.subckt kempas_cdac_u32 TOP BOT
X1 TOP BOT kempas_cdac_u16
X2 TOP BOT kempas_cdac_u16
.ends

.subckt kempas_cdac_u64 TOP BOT
X1 TOP BOT kempas_cdac_u32
X2 TOP BOT kempas_cdac_u32
.ends

.subckt kempas_cdac_u128 TOP BOT
X1 TOP BOT kempas_cdac_u64
X2 TOP BOT kempas_cdac_u64
.ends

.subckt kempas_cdac TOP B7 B6 B5 B4 B3 B2 B1 B0 BD

* weights 128 to 1 and the dummy unit
X7 TOP B7 kempas_cdac_u128
X6 TOP B6 kempas_cdac_u64
X5 TOP B5 kempas_cdac_u32
X4 TOP B4 kempas_cdac_u16
X3 TOP B3 kempas_cdac_u8
X2 TOP B2 kempas_cdac_u4
X1 TOP B1 kempas_cdac_u2
X0 TOP B0 kempas_cdac_u1
XD TOP BD kempas_cdac_u1

* estimated wire loads
* top-plate tree over the 7,400 um2 array, 2.5% of the DAC
XCPT TOP 0 cparasitic c=40f
* bottom plates, Metal5 to substrate, about 0.6 fF a unit
XCP7 B7 0 cparasitic c=77f
XCP6 B6 0 cparasitic c=38f
XCP5 B5 0 cparasitic c=19f
XCP4 B4 0 cparasitic c=10f
XCP3 B3 0 cparasitic c=5f
XCP2 B2 0 cparasitic c=3f
XCP1 B1 0 cparasitic c=2f
XCP0 B0 0 cparasitic c=1f
XCPD BD 0 cparasitic c=1f
.ends
