.subckt kr_macro CLK WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 TEST_EN TCLK TSI TSO TEST_IN_P TEST_IN_N TEST_OUT IBIAS VDD5 VDD_ARRAY VDD_PERIPHERY VDD_SENSE VDD_LOGIC VSS

* The four core supply pins are joined in the supply ring. They are separate
* here so that a testbench can split the read energy by block.

* LOGIC
xlogic CLK A0 A1 A2 A3 A4 A5 WE DIN0 DIN1 DIN2 DIN3 TEST_EN TCLK TSI RA0 RA1 RA2 RA3 RA4 RA5 RWE RDIN0 RDIN1 RDIN2 RDIN3 CSEL0 CSEL1 CSEL2 CSEL3 TSO OBS0 OBS1 OBS2 OBS3 OBS4 OBS5 OBS6 OBS7 OBS8 OBS9 OBS10 OBS11 OBS12 OBS13 OBS14 OBS15 CUT0 CUT1 CUT2 CUT3 INJ0 INJ1 INJ2 INJ3 PARK VDD_LOGIC VSS kr_logic

* TIMING AND ROW DECODE
xtiming CLK RWE SAE PCH_B WL_EN WDE VDD_PERIPHERY VSS kr_timing
xdecoder RA2 RA3 RA4 RA5 WL_EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_PERIPHERY VSS kr_row_decoder

* ARRAY AND BITLINE PRECHARGE
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD_ARRAY VSS kr_array
xprecharge0 PCH_B BL0 BLB0 VDD_ARRAY kr_precharge
xprecharge1 PCH_B BL1 BLB1 VDD_ARRAY kr_precharge
xprecharge2 PCH_B BL2 BLB2 VDD_ARRAY kr_precharge
xprecharge3 PCH_B BL3 BLB3 VDD_ARRAY kr_precharge
xprecharge4 PCH_B BL4 BLB4 VDD_ARRAY kr_precharge
xprecharge5 PCH_B BL5 BLB5 VDD_ARRAY kr_precharge
xprecharge6 PCH_B BL6 BLB6 VDD_ARRAY kr_precharge
xprecharge7 PCH_B BL7 BLB7 VDD_ARRAY kr_precharge
xprecharge8 PCH_B BL8 BLB8 VDD_ARRAY kr_precharge
xprecharge9 PCH_B BL9 BLB9 VDD_ARRAY kr_precharge
xprecharge10 PCH_B BL10 BLB10 VDD_ARRAY kr_precharge
xprecharge11 PCH_B BL11 BLB11 VDD_ARRAY kr_precharge
xprecharge12 PCH_B BL12 BLB12 VDD_ARRAY kr_precharge
xprecharge13 PCH_B BL13 BLB13 VDD_ARRAY kr_precharge
xprecharge14 PCH_B BL14 BLB14 VDD_ARRAY kr_precharge
xprecharge15 PCH_B BL15 BLB15 VDD_ARRAY kr_precharge

* BIT 0
xmux0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 DL0 DLB0 CSEL0 CSEL1 CSEL2 CSEL3 VDD_PERIPHERY VSS kr_colmux
xdlprecharge0 PCH_B DL0 DLB0 VDD_PERIPHERY kr_precharge
xwrite0 RDIN0 WDE DL0 DLB0 VDD_PERIPHERY VSS kr_write_driver
xslice0 DL0 DLB0 TEST_IN_P TEST_IN_N CUT0 INJ0 OBS0 OBS1 OBS2 OBS3 VBN BUS SAE DOUT0 VDD_SENSE VSS kr_sense_slice

* BIT 1
xmux1 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 DL1 DLB1 CSEL0 CSEL1 CSEL2 CSEL3 VDD_PERIPHERY VSS kr_colmux
xdlprecharge1 PCH_B DL1 DLB1 VDD_PERIPHERY kr_precharge
xwrite1 RDIN1 WDE DL1 DLB1 VDD_PERIPHERY VSS kr_write_driver
xslice1 DL1 DLB1 TEST_IN_P TEST_IN_N CUT1 INJ1 OBS4 OBS5 OBS6 OBS7 VBN BUS SAE DOUT1 VDD_SENSE VSS kr_sense_slice

* BIT 2
xmux2 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 DL2 DLB2 CSEL0 CSEL1 CSEL2 CSEL3 VDD_PERIPHERY VSS kr_colmux
xdlprecharge2 PCH_B DL2 DLB2 VDD_PERIPHERY kr_precharge
xwrite2 RDIN2 WDE DL2 DLB2 VDD_PERIPHERY VSS kr_write_driver
xslice2 DL2 DLB2 TEST_IN_P TEST_IN_N CUT2 INJ2 OBS8 OBS9 OBS10 OBS11 VBN BUS SAE DOUT2 VDD_SENSE VSS kr_sense_slice

* BIT 3
xmux3 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 DL3 DLB3 CSEL0 CSEL1 CSEL2 CSEL3 VDD_PERIPHERY VSS kr_colmux
xdlprecharge3 PCH_B DL3 DLB3 VDD_PERIPHERY kr_precharge
xwrite3 RDIN3 WDE DL3 DLB3 VDD_PERIPHERY VSS kr_write_driver
xslice3 DL3 DLB3 TEST_IN_P TEST_IN_N CUT3 INJ3 OBS12 OBS13 OBS14 OBS15 VBN BUS SAE DOUT3 VDD_SENSE VSS kr_sense_slice

* TEST PORT
xbus BUS PARK VSS kr_test_bus
xbuffer BUS TEST_OUT IBIAS TEST_EN VBN VDD5 VDD_SENSE VSS kr_test_buffer
.ends kr_macro
