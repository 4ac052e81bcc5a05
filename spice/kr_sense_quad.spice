.subckt kr_sense_quad DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 TIP TIN CUT0 CUT1 CUT2 CUT3 INJ0 INJ1 INJ2 INJ3
+ OBS0 OBS1 OBS2 OBS3 OBS4 OBS5 OBS6 OBS7 OBS8 OBS9 OBS10 OBS11 OBS12 OBS13 OBS14 OBS15 VBN BUS SAE DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS

x0 DL0 DLB0 TIP TIN CUT0 INJ0 OBS0 OBS1 OBS2 OBS3 VBN BUS SAE DOUT0 VDD VSS kr_sense_slice
x1 DL1 DLB1 TIP TIN CUT1 INJ1 OBS4 OBS5 OBS6 OBS7 VBN BUS SAE DOUT1 VDD VSS kr_sense_slice
x2 DL2 DLB2 TIP TIN CUT2 INJ2 OBS8 OBS9 OBS10 OBS11 VBN BUS SAE DOUT2 VDD VSS kr_sense_slice
x3 DL3 DLB3 TIP TIN CUT3 INJ3 OBS12 OBS13 OBS14 OBS15 VBN BUS SAE DOUT3 VDD VSS kr_sense_slice
.ends kr_sense_quad
