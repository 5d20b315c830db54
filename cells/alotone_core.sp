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
xbiasa IREFA BA ENB VCCH VSS bias_a
xbiasb IREFB BB ENB VCCH VSS bias_b

* supply filter of the beta helpers
* The helpers' collectors take VCC through a 0.7 GHz low-pass (121 ohm and
* 1.95 pF at tt), so that the ripple which the trim's steered current leaves on VCC
* at 2 GHz stays off the helpers' bases and the bias lines. Fed from VCC
* directly, that path moved S11 by 0.64 dB over the codes at tt on the
* extraction; the drop at the 1 dB point of ss_cold is about 0.1 V, which
* leaves the helpers out of saturation.
xrh VCC VCCH VSS rppd w=4u l=1.6u
xch VCCH VSS cap_cmim w=36u l=36u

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
