* Alotone external networks

.subckt alotone_networks RFIN RFOUT VCC VSS IN COL TRAP

* input network
* Lsh absorbs the trap's reactance at 2 GHz, Rstab sets IN near 100 ohm for
* stability, and Lser steps 50 ohm up to it. Lsh sits 0.1 nH above its
* resonant value to centre S11 between ss_cold and ff_cold on the extracted core.
xcinb RFIN INS cap_cmim w=60u l=60u
lser INS lsera 3.2n
rlser lsera IN 3.351
lsh IN lsha 2.2n
rlsh lsha VSS 2.304
xrstab IN VSS VSS rppd w=2u l=1.2u

* trap inductor
lt TRAP lta 0.7n
rlt lta VSS 1.466

* collector choke
lch VCC lcha 3n
rlch lcha COL 3.14

* output match
* Cp cancels the choke at 2 GHz and shorts the collector's harmonics, which
* otherwise ring up to several volts at the 1 dB point. Lo and Com then step
* 50 ohm down to 22 ohm at COL.
xcp COL VSS cap_cmim w=40u l=40u
lo COL loa 2.4n
rlo loa OM 2.51
xcom OM VSS cap_cmim w=34u l=34u
xcob OM RFOUT cap_cmim w=80u l=80u

* supply decoupling
xcdec1 VCC VSS cap_cmim w=100u l=100u
xcdec2 VCC VSS cap_cmim w=100u l=100u
xcdec3 VCC VSS cap_cmim w=100u l=100u

.ends alotone_networks
