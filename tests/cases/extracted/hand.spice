* sar8_cdac, extracted by Magic
.subckt sar8_cdac CTOPP CTOPN VSS P1_4_VDD P1_4_VSS P2_1
+ N1_4_VDD N1_4_VSS N2_1

* side P
X0 VSS__label9xt0 VSS__label9xt1 cap_cmim l=2.4u w=2.4u
X1 CTOPP__label0xt0 P1_4_VDD__label2xt0 cap_cmim l=2.4u w=2.4u
X2 CTOPP__label0xt1 P1_4_VDD__label2xt1 cap_cmim l=2.4u w=2.4u
X3 CTOPP__label0xt0 P1_4_VSS__label3xt0 cap_cmim l=2.4u w=2.4u
X4 CTOPP__label0xt1 P1_4_VSS__label3xt1 cap_cmim w=2.4u l=2.4u
X5 CTOPP P2_1 cap_cmim l=2.4u w=2.4u
X6 CTOPP__label0xt1 VSS__label9xt2 cap_cmim l=2.4u w=2.4u

* side N
X7 VSS VSS__label9xt3 cap_cmim l=2.4u w=2.4u
X8 CTOPN__label1xt0 N1_4_VDD__label5xt0 cap_cmim l=2.4u w=2.4u
X9 CTOPN__label1xt0 N1_4_VDD cap_cmim l=2.4u w=2.4u
X10 CTOPN__label1xt1 N1_4_VSS__label6xt0 cap_cmim l=2.4u w=2.4u
X11 CTOPN__label1xt1 N1_4_VSS__label6xt0 cap_cmim
+ l=2.4u w=2.4u
X12 CTOPN__label1xt1 N2_1__label7xt0 cap_cmim l=2.5u w=2.4u
X13 CTOPN VSS cap_cmim l=2.4u w=2.4u

Cw0 CTOPP__label0xt0 P1_4_VDD__label2xt0 1.2f
Cw1 CTOPP__label0xt1 P1_4_VDD__label2xt1 0.5fF
Cw2 P1_4_VSS__label3xt1 CTOPP__label0xt0 3.1e-16
Cw3 CTOPP P2_1 0.4f
Cw4 CTOPP__label0xt0 VSS 2.5e-15
Cw5 CTOPP__label0xt1 a_n12_30# 0.3f
Cw6 CTOPP CTOPN__label1xt0 0.05f
Cw7 P1_4_VDD__label2xt0 VSS__label9xt0 1.1f
Cw8 CTOPN__label1xt0 N1_4_VDD__label5xt0 1.3f
Cw9 CTOPN__label1xt1 N1_4_VSS__label6xt0
+ 0.9f
Cw10 CTOPN N2_1__label7xt0 2e-16
Cw11 CTOPN__label1xt1 VSS__label9xt2 1.6e-15
Cw12 CTOPN__label1xt0 P2_1 0.07f

Rw0 CTOPP CTOPP__label0xt0 1.12284
Rw1 CTOPP__label0xt0 CTOPP__label0xt1 0.0305
Rw2 P1_4_VDD P1_4_VDD__label2xt0 0.5
Rw3 P1_4_VDD__label2xt0 P1_4_VDD__label2xt1 0.25
Rw4 P1_4_VSS P1_4_VSS__label3xt0 0.5
Rw5 P1_4_VSS__label3xt0 P1_4_VSS__label3xt1 0.25
Rw6 VSS VSS__label9xt0 0.1
Rw7 VSS__label9xt0 VSS__label9xt1 0.1
Rw8 VSS VSS__label9xt2 0.1
Rw9 VSS VSS__label9xt3 0.1
Rw10 CTOPN CTOPN__label1xt0 1.12284
Rw11 CTOPN__label1xt0 CTOPN__label1xt1 0.0305
Rw12 N1_4_VDD N1_4_VDD__label5xt0 0.5
Rw13 N1_4_VSS N1_4_VSS__label6xt0 0.5
Rw14 N2_1 N2_1__label7xt0 100
.ends
