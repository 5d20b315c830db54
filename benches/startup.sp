Alotone start-up of the supply current
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

xsup VCC IREFA IREFB EN 0 supplies
xcore IN COL TRAP VCC 0 IREFA IREFB EN 0 0 0 0 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
rsource RFIN 0 50
rload RFOUT 0 50

.control
set num_threads=1
save v.xsup.vmvcc#branch
tran 0.1n 1500n 0 0.1n
linearize v.xsup.vmvcc#branch
let icc = v.xsup.vmvcc#branch

* final current over the last 100 ns
meas tran ifinal avg icc from=1400n to=1500n

* last sample outside 1 % of final, counted from the start of the ramps at 1 ns
let band = 0.01*abs(ifinal)
let index = length(icc) - 1
let last = 0
while index > 0
  if abs(icc[index] - ifinal) > band
    let last = time[index]
    break
  end
  let index = index - 1
end
if last > 1400n
  echo "error: supply current still moving in the final window"
  quit 1
end
let settle_ns = (last - 1n)*1e9
echo "settle_ns = $&settle_ns"
let ifinal_ma = ifinal*1e3
echo "icc_final_ma = $&ifinal_ma"
.endc
.end
