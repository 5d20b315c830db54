* Alotone reference amplifier without branch B

.include alotone_ref_core.sp
.include alotone_networks.sp

.subckt alotone_ref RFIN RFOUT VCC VSS IREFA EN
xcore IN COL TRAP VCC VSS IREFA EN alotone_ref_core
xnet RFIN RFOUT VCC VSS IN COL TRAP alotone_networks
.ends alotone_ref
