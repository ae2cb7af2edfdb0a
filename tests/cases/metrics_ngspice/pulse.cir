* supply energy of a known current pulse, for uf.metrics against meas integ
Vdd vdd 0 1.2
* 200 uA for 300 ps with 50 ps edges, once a 2.3 ns cycle: 1.2 V * 200 uA * 350 ps = 84 fJ a cycle
Iload vdd 0 PULSE(0 200u 0.5n 50p 50p 300p 2.3n)
.control
tran 2p 6.9n
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vdd)
meas tran charge INTEG i(vdd) from=2.3n to=4.6n
echo "charge_c = $&charge" > charge.txt
.endc
.end
