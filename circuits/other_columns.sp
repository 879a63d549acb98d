* The other fifteen columns of the macro, as load on the shared wordlines, strobes, VCLAMP and test pads
.subckt other_columns WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VCLAMP RST WRS DO PRE_N SAE TME TPA TPB VDD VSS

* Each device below stands for fifteen columns in parallel (ng=15), so it carries
* their gate and junction charge and their current. Every cell of those columns is
* taken to store 0 on its BL side, which gives the same charge on the shared nets.
* DO is the data bit of all fifteen, so a bench writes them the opposite of this column.

* access gates, two per cell on every wordline
XMA0 BLO WL0 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB0 BLOB WL0 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA1 BLO WL1 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB1 BLOB WL1 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA2 BLO WL2 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB2 BLOB WL2 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA3 BLO WL3 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB3 BLOB WL3 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA4 BLO WL4 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB4 BLOB WL4 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA5 BLO WL5 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB5 BLOB WL5 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA6 BLO WL6 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB6 BLOB WL6 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA7 BLO WL7 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB7 BLOB WL7 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA8 BLO WL8 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB8 BLOB WL8 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA9 BLO WL9 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB9 BLOB WL9 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA10 BLO WL10 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB10 BLOB WL10 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA11 BLO WL11 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB11 BLOB WL11 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA12 BLO WL12 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB12 BLOB WL12 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA13 BLO WL13 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB13 BLOB WL13 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA14 BLO WL14 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB14 BLOB WL14 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMA15 BLO WL15 QO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u
XMB15 BLOB WL15 QBO VSS sg13_lv_nmos w=2.25u l=0.7u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u

* the selected cells' storage nodes
XMPD QO VDD VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=15 as=3.57p ad=3.57p ps=31.2u pd=31.2u
XMPU QBO VSS VDD VDD sg13_lv_pmos w=2.25u l=0.27u ng=15 as=0.77p ad=0.77p ps=14.7u pd=14.7u

* clamp pairs and their isolation devices, off for the reset and the firing as in sense_amp
XMCL XLO VCLAMP BLO VSS sg13_lv_nmos w=30u l=1u ng=15 as=10.2p ad=10.2p ps=70u pd=70u
XMCR XLOB VCLAMP BLOB VSS sg13_lv_nmos w=30u l=1u ng=15 as=10.2p ad=10.2p ps=70u pd=70u
XMILO SLO ISOO XLO VDD sg13_lv_pmos w=37.5u l=0.13u ng=30 as=12.75p ad=12.75p ps=95.4u pd=95.4u
XMIRO SLOB ISOO XLOB VDD sg13_lv_pmos w=37.5u l=0.13u ng=30 as=12.75p ad=12.75p ps=95.4u pd=95.4u
XMKSNO ISOO SAEBO ISOSO VSS sg13_lv_nmos w=22.5u l=0.13u ng=15 as=7.65p ad=7.65p ps=55.2u pd=55.2u
XMKRNO ISOSO RSTBO VSS VSS sg13_lv_nmos w=22.5u l=0.13u ng=15 as=7.65p ad=7.65p ps=55.2u pd=55.2u
XMKSPO ISOO SAEBO VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=15 as=7.65p ad=7.65p ps=55.2u pd=55.2u
XMKRPO ISOO RSTBO VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=15 as=7.65p ad=7.65p ps=55.2u pd=55.2u

* write drivers' local decode, as in write_driver
XMRN RSTBO RST VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=15 as=3.57p ad=3.57p ps=31.2u pd=31.2u
XMRP RSTBO RST VDD VDD sg13_lv_pmos w=21u l=0.13u ng=15 as=7.14p ad=7.14p ps=52.2u pd=52.2u
XMDN DBO DO VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=15 as=1.53p ad=1.53p ps=19.2u pd=19.2u
XMDP DBO DO VDD VDD sg13_lv_pmos w=9u l=0.13u ng=15 as=3.06p ad=3.06p ps=28.2u pd=28.2u
XMNLA NLO WRS NLSO VSS sg13_lv_nmos w=9u l=0.13u ng=15 as=3.06p ad=3.06p ps=28.2u pd=28.2u
XMNLB NLSO DBO VSS VSS sg13_lv_nmos w=9u l=0.13u ng=15 as=3.06p ad=3.06p ps=28.2u pd=28.2u
XMPLA NLO WRS VDD VDD sg13_lv_pmos w=9u l=0.13u ng=15 as=3.06p ad=3.06p ps=28.2u pd=28.2u
XMPLB NLO DBO VDD VDD sg13_lv_pmos w=9u l=0.13u ng=15 as=3.06p ad=3.06p ps=28.2u pd=28.2u
XMNRA NRO WRS NRSO VSS sg13_lv_nmos w=9u l=0.13u ng=15 as=3.06p ad=3.06p ps=28.2u pd=28.2u
XMNRB NRSO DO VSS VSS sg13_lv_nmos w=9u l=0.13u ng=15 as=3.06p ad=3.06p ps=28.2u pd=28.2u
XMPRA NRO WRS VDD VDD sg13_lv_pmos w=9u l=0.13u ng=15 as=3.06p ad=3.06p ps=28.2u pd=28.2u
XMPRB NRO DO VDD VDD sg13_lv_pmos w=9u l=0.13u ng=15 as=3.06p ad=3.06p ps=28.2u pd=28.2u
XMGLA PDLO RSTBO PGLO VSS sg13_lv_nmos w=15u l=0.13u ng=15 as=5.1p ad=5.1p ps=40.2u pd=40.2u
XMGLB PGLO NLO VSS VSS sg13_lv_nmos w=15u l=0.13u ng=15 as=5.1p ad=5.1p ps=40.2u pd=40.2u
XMGLC PDLO RSTBO VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=15 as=7.65p ad=7.65p ps=55.2u pd=55.2u
XMGLD PDLO NLO VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=15 as=7.65p ad=7.65p ps=55.2u pd=55.2u
XMGRA PDRO RSTBO PGRO VSS sg13_lv_nmos w=15u l=0.13u ng=15 as=5.1p ad=5.1p ps=40.2u pd=40.2u
XMGRB PGRO NRO VSS VSS sg13_lv_nmos w=15u l=0.13u ng=15 as=5.1p ad=5.1p ps=40.2u pd=40.2u
XMGRC PDRO RSTBO VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=15 as=7.65p ad=7.65p ps=55.2u pd=55.2u
XMGRD PDRO NRO VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=15 as=7.65p ad=7.65p ps=55.2u pd=55.2u

* bitline reset and write pull-downs
XMRL BLO PDLO VSS VSS sg13_lv_nmos w=22.5u l=0.13u ng=15 as=3.83p ad=3.83p ps=32u pd=32u
XMRR BLOB PDRO VSS VSS sg13_lv_nmos w=22.5u l=0.13u ng=15 as=3.83p ad=3.83p ps=32u pd=32u

* test gates to the shared pads, and their local TME buffers, as in write_driver
XMTNA BLO TMELO TPA VSS sg13_lv_nmos w=45u l=1u ng=30 as=15.3p ad=8.55p ps=110.4u pd=56.4u
XMTNB BLOB TMELO TPB VSS sg13_lv_nmos w=45u l=1u ng=30 as=15.3p ad=8.55p ps=110.4u pd=56.4u
XMTPA BLO TMEBO TPA VDD sg13_lv_pmos w=15u l=0.13u ng=15 as=5.1p ad=5.1p ps=40.2u pd=40.2u
XMTPB BLOB TMEBO TPB VDD sg13_lv_pmos w=15u l=0.13u ng=15 as=5.1p ad=5.1p ps=40.2u pd=40.2u
XMIN TMEBO TME VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=15 as=3.57p ad=3.57p ps=31.2u pd=31.2u
XMIP TMEBO TME VDD VDD sg13_lv_pmos w=21u l=0.13u ng=15 as=7.14p ad=7.14p ps=52.2u pd=52.2u
XMLN TMELO TMEBO VSS VSS sg13_lv_nmos w=15u l=0.13u ng=30 as=5.1p ad=2.85p ps=50.4u pd=26.4u
XMLP TMELO TMEBO VDD VDD sg13_lv_pmos w=45u l=0.13u ng=30 as=15.3p ad=8.55p ps=110.4u pd=56.4u

* SAE buffers, as in sense_amp, with the gates they drive as load
* The load devices have source and drain on their own supply, so they carry gate charge only.
XMBN SAEBO SAE VSS VSS sg13_lv_nmos w=15u l=0.13u ng=15 as=5.1p ad=5.1p ps=40.2u pd=40.2u
XMBP SAEBO SAE VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=15 as=7.65p ad=7.65p ps=55.2u pd=55.2u
XMSN SAEIO SAEBO VSS VSS sg13_lv_nmos w=15u l=0.13u ng=15 as=5.1p ad=5.1p ps=40.2u pd=40.2u
XMSP SAEIO SAEBO VDD VDD sg13_lv_pmos w=30u l=0.13u ng=15 as=10.2p ad=10.2p ps=70.2u pd=70.2u
XMHL VDD SAEBO VDD VDD sg13_lv_pmos w=120u l=0.13u ng=15 as=40.8p ad=40.8p ps=250u pd=250u
XMOL VSS SAEBO VSS VSS sg13_lv_nmos w=18u l=0.13u ng=30 as=6.12p ad=6.12p ps=56.4u pd=56.4u
XMTL VSS SAEIO VSS VSS sg13_lv_nmos w=60u l=0.13u ng=15 as=20.4p ad=20.4p ps=130u pd=130u
XCSBO SAEBO VSS cparasitic c=15f
XCSIO SAEIO VSS cparasitic c=15f

* latch-node precharge
XMPL SLO PRE_N VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=15 as=7.65p ad=7.65p ps=55u pd=55u
XMPR SLOB PRE_N VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=15 as=7.65p ad=7.65p ps=55u pd=55u
XMEQ SLO PRE_N SLOB VDD sg13_lv_pmos w=9u l=0.13u ng=15 as=3.06p ad=3.06p ps=28u pd=28u

* bitline and latch-node wire and the latches' own gates
XCBL BLO VSS cparasitic c=240f
XCBLB BLOB VSS cparasitic c=240f
XCSL SLO VSS cparasitic c=300f
XCSLB SLOB VSS cparasitic c=300f
.ends other_columns
