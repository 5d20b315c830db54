* Alotone reference core without branch B

.include ds_branch_a.sp
.include bias_a.sp
.include cascode.sp
.include cascode_bias.sp
.include trim_bias.sp

.subckt alotone_ref_core IN COL TRAP VCC VSS IREFA EN

* common-emitter branch A alone
xbra IN BA E VSS ds_branch_a
xbiasa IREFA BA ENB VCCH VSS bias_a

* helper supply filter, as in alotone_core
xrh VCC VCCH VSS rppd w=4u l=1.6u
xch VCCH VSS cap_cmim w=36u l=36u

* cascode
xcas E COL VB VCC VBM1 VBM2 VBM4 VBM8 VBD1 VBD2 VBD4 VBD8 VSS cascode
xcasbias VB ENB EN FOOT VCC VSS cascode_bias

* gain trim at code 0
xtrim VBM1 VBM2 VBM4 VBM8 VBD1 VBD2 VBD4 VBD8 VSS VSS VSS VSS VB FOOT VCC VSS trim_bias

* second-harmonic trap capacitor
xct1 IN TRAP cap_cmim w=30u l=30u
xct2 IN TRAP cap_cmim w=24.5u l=24.5u

* estimated wire loads
xwin IN VSS cparasitic c=40f
xwba BA VSS cparasitic c=25f
xwe E VSS cparasitic c=60f
xwcol COL VSS cparasitic c=80f
xwtrap TRAP VSS cparasitic c=20f

.ends alotone_ref_core
