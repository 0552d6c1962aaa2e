* kempas_cdac: one side's split binary cap_cmim array, top-plate sampled

* unit and doubling groups, every unit its own instance for mismatch
.subckt kempas_cdac_u1 TOP BOT
* 2.6 x 2.6 um unit, 10.6 fF with perimeter
* The input pair and the wiring add about 0.14 pF to each top plate, and a 2 um
* unit left the DAC's gain at 0.92, over 8 LSB off the ideal code near full scale.
XC1 TOP BOT cap_cmim w=2.6u l=2.6u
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

.subckt kempas_cdac TOP H7 H6 H5 H4 H3 H2 H1 L7 L6 L5 L4 L3 L2 L1 B0 BD

* upper halves, resting at VREF
XH7 TOP H7 kempas_cdac_u64
XH6 TOP H6 kempas_cdac_u32
XH5 TOP H5 kempas_cdac_u16
XH4 TOP H4 kempas_cdac_u8
XH3 TOP H3 kempas_cdac_u4
XH2 TOP H2 kempas_cdac_u2
XH1 TOP H1 kempas_cdac_u1

* lower halves, resting at VSS
XL7 TOP L7 kempas_cdac_u64
XL6 TOP L6 kempas_cdac_u32
XL5 TOP L5 kempas_cdac_u16
XL4 TOP L4 kempas_cdac_u8
XL3 TOP L3 kempas_cdac_u4
XL2 TOP L2 kempas_cdac_u2
XL1 TOP L1 kempas_cdac_u1

* last half LSB at VREF, dummy at VSS
X0 TOP B0 kempas_cdac_u1
XD TOP BD kempas_cdac_u1

* estimated wire loads
* top-plate tree over the 7,400 um2 array, 2.5% of the DAC
XCPT TOP 0 cparasitic c=40f
* bottom plates, Metal5 to substrate, about 0.6 fF a unit
XCPH7 H7 0 cparasitic c=38f
XCPH6 H6 0 cparasitic c=19f
XCPH5 H5 0 cparasitic c=10f
XCPH4 H4 0 cparasitic c=5f
XCPH3 H3 0 cparasitic c=3f
XCPH2 H2 0 cparasitic c=2f
XCPH1 H1 0 cparasitic c=1f
XCPL7 L7 0 cparasitic c=38f
XCPL6 L6 0 cparasitic c=19f
XCPL5 L5 0 cparasitic c=10f
XCPL4 L4 0 cparasitic c=5f
XCPL3 L3 0 cparasitic c=3f
XCPL2 L2 0 cparasitic c=2f
XCPL1 L1 0 cparasitic c=1f
XCP0 B0 0 cparasitic c=1f
XCPD BD 0 cparasitic c=1f
.ends
