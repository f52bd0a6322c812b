* sar8_cdac, extracted by Magic
.subckt sar8_cdac CTOPP CTOPN VSS P1_2_VDD P1_2_VSS P2_1 N1_2_VDD N1_2_VSS N2_1
X0 CTOPP__label0xt0 P1_2_VDD__label2xt0 cap_cmim l=2.4u w=2.4u
X1 CTOPP__label0xt1 P1_2_VSS__label3xt0 cap_cmim w=2.4u l=2.4u
X2 CTOPP__label0xt1 P2_1 cap_cmim l=2.4u w=2.4u
X3 CTOPP__label0xt0 VSS__label8xt0 cap_cmim l=2.4u w=2.4u
X4 CTOPN__label1xt0 N1_2_VDD__label5xt0 cap_cmim l=2.4u w=2.4u
X5 CTOPN__label1xt1 N1_2_VSS cap_cmim l=2.4u w=2.4u
X6 CTOPN__label1xt1 N2_1__label7xt0 cap_cmim l=2.5u
+ w=2.4u
X7 CTOPN VSS cap_cmim l=2.4u w=2.4u
X8 VSS__label8xt1 VSS__label8xt2 cap_cmim l=2.4u w=2.4u
X9 VSS__label8xt2 VSS__label8xt3 cap_cmim l=2.4u w=2.4u
X10 VSS__label8xt3 VSS__label8xt4 cap_cmim l=2.4u w=2.4u
X11 VSS__label8xt4 VSS__label8xt5 cap_cmim l=2.4u w=2.4u
X12 VSS__label8xt5 VSS__label8xt6 cap_cmim l=2.4u w=2.4u
X13 VSS__label8xt6 VSS__label8xt7 cap_cmim l=2.4u w=2.4u
X14 VSS__label8xt7 VSS__label8xt8 cap_cmim l=2.4u w=2.4u
X15 VSS__label8xt8 VSS__label8xt9 cap_cmim l=2.4u w=2.4u
X16 VSS__label8xt9 VSS__label8xt10 cap_cmim l=2.4u w=2.4u
X17 VSS__label8xt10 VSS__label8xt11 cap_cmim l=2.4u w=2.4u
X18 VSS__label8xt11 VSS__label8xt12 cap_cmim l=2.4u w=2.4u
X19 VSS__label8xt12 VSS__label8xt13 cap_cmim l=2.4u w=2.4u
X20 VSS__label8xt13 VSS__label8xt14 cap_cmim l=2.4u w=2.4u
X21 VSS__label8xt14 VSS__label8xt1 cap_cmim l=2.4u w=2.4u
X22 VSS__label8xt1 VSS cap_cmim l=2.4u w=2.4u
X23 VSS__label8xt2 VSS cap_cmim l=2.4u w=2.4u
X24 VSS__label8xt3 VSS cap_cmim l=2.4u w=2.4u
X25 VSS__label8xt4 VSS cap_cmim l=2.4u w=2.4u
X26 VSS__label8xt5 VSS cap_cmim l=2.4u w=2.4u
X27 VSS__label8xt6 VSS cap_cmim l=2.4u w=2.4u
X28 VSS__label8xt7 VSS cap_cmim l=2.4u w=2.4u
X29 VSS__label8xt8 VSS cap_cmim l=2.4u w=2.4u
X30 VSS__label8xt9 VSS cap_cmim l=2.4u w=2.4u
X31 VSS__label8xt10 VSS cap_cmim l=2.4u w=2.4u
X32 VSS__label8xt11 VSS cap_cmim l=2.4u w=2.4u
X33 VSS__label8xt12 VSS cap_cmim l=2.4u w=2.4u
X34 VSS__label8xt13 VSS cap_cmim l=2.4u w=2.4u
X35 VSS__label8xt14 VSS cap_cmim l=2.4u w=2.4u
Cw0 CTOPP__label0xt0 P1_2_VDD__label2xt0 0.8f
Cw1 P1_2_VSS__label3xt0 CTOPP__label0xt1 3.7e-16
Cw2 CTOPP P2_1 0.25fF
Cw3 CTOPP__label0xt1 P2_1 1.4e-16
Cw4 CTOPP__label0xt0 VSS__label8xt0 1.9e-15
Cw5 CTOPP CTOPN__label1xt0 0.04f
Cw6 P1_2_VDD__label2xt0 VSS 1.1f
Cw7 CTOPN__label1xt0 N1_2_VDD__label5xt0 0.9f
Cw8 CTOPN__label1xt1 N1_2_VSS
+ 6e-16
Cw9 CTOPN__label1xt1 N2_1__label7xt0 1.5e-16
Cw10 CTOPN VSS__label8xt3 1.4f
Cw11 CTOPN__label1xt0 P2_1 0.06f
Cw12 P2_1 N2_1__label7xt0 0.3f
Rw0 CTOPP CTOPP__label0xt0 1.12284
Rw1 CTOPP__label0xt0 CTOPP__label0xt1 0.0305
Rw2 P1_2_VDD P1_2_VDD__label2xt0 0.5
Rw3 P1_2_VSS P1_2_VSS__label3xt0 0.5
Rw4 CTOPN CTOPN__label1xt0 1.12284
Rw5 CTOPN__label1xt0 CTOPN__label1xt1 0.0305
Rw6 N1_2_VDD N1_2_VDD__label5xt0 0.5
Rw7 N2_1 N2_1__label7xt0 0.25
Rw8 VSS VSS__label8xt0 0.1
Rw9 VSS VSS__label8xt1 0.1
Rw10 VSS VSS__label8xt2 0.1
Rw11 VSS VSS__label8xt3 0.1
Rw12 VSS VSS__label8xt4 0.1
Rw13 VSS VSS__label8xt5 0.1
Rw14 VSS VSS__label8xt6 0.1
Rw15 VSS VSS__label8xt7 0.1
Rw16 VSS VSS__label8xt8 0.1
Rw17 VSS VSS__label8xt9 0.1
Rw18 VSS VSS__label8xt10 0.1
Rw19 VSS VSS__label8xt11 0.1
Rw20 VSS VSS__label8xt12 0.1
Rw21 VSS VSS__label8xt13 0.1
Rw22 VSS VSS__label8xt14 0.1
.ends sar8_cdac
