* Alotone core

.include ds_branch_a.sp
.include ds_branch_b.sp
.include bias_a.sp
.include bias_b.sp
.include cascode.sp
.include cascode_bias.sp
.include trim_bias.sp

.subckt alotone_core IN COL TRAP VCC VSS IREFA IREFB EN TRIM0 TRIM1 TRIM2 TRIM3

* common-emitter pair
xbra IN BA E VSS ds_branch_a
xbrb IN BB E VSS ds_branch_b
xbiasa IREFA BA ENB VCC VSS bias_a
xbiasb IREFB BB ENB VCC VSS bias_b

* cascode
xcas E COL VB VCC VBM1 VBM2 VBM4 VBM8 VBD1 VBD2 VBD4 VBD8 VSS cascode
xcasbias VB ENB EN FOOT VCC VSS cascode_bias

* gain trim
xtrim VBM1 VBM2 VBM4 VBM8 VBD1 VBD2 VBD4 VBD8 TRIM0 TRIM1 TRIM2 TRIM3 VB FOOT VCC VSS trim_bias

* second-harmonic trap capacitor
* 2.26 pF with LT of 0.7 nH outside resonates at 4.0 GHz
xct1 IN TRAP cap_cmim w=30u l=30u
xct2 IN TRAP cap_cmim w=24.5u l=24.5u

.ends alotone_core
