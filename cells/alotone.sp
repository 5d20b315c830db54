* Alotone amplifier

.include alotone_core.sp
.include alotone_networks.sp

.subckt alotone RFIN RFOUT VCC VSS IREFA IREFB EN TRIM0 TRIM1 TRIM2 TRIM3
xcore IN COL TRAP VCC VSS IREFA IREFB EN TRIM0 TRIM1 TRIM2 TRIM3 alotone_core
xnet RFIN RFOUT VCC VSS IN COL TRAP alotone_networks
.ends alotone
