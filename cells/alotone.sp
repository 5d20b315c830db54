* Alotone amplifier

.include alotone_core.sp
.include alotone_networks.sp

.subckt alotone RFIN RFOUT VCC VSS IREFA IREFB EN
xcore IN COL TRAP VCC VSS IREFA IREFB EN alotone_core
xnet RFIN RFOUT VCC VSS IN COL TRAP alotone_networks
.ends alotone
