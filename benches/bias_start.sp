bias start-up on 10 ms and 1 s storage ramps against a run forced into conduction

* each copy drives the comparator's two bias input units and 20 fF of gates on ready

* reference copy, storage present from the start and the loop kicked into conduction
xbiasref ibiasref ibiasref_short 0 readyref storeref 0 bias
vibref ibiasref ibiasloadref 0
xloadref1 ibiasloadref ibiasloadref 0 0 sg13_hv_nmos w=2u l=20u
xloadref2 ibiasloadref ibiasloadref 0 0 sg13_hv_nmos w=2u l=20u
xcreadyref readyref 0 cparasitic c=20f
vstoreref supplyref 0 {vdd}
rstoreref supplyref storeref 10
ikick 0 xbiasref.ngate pulse(0 20n 100u 1u 1u 200u 1)

* storage ramp over 10 ms
xbiasfast ibiasfast ibiasfast_short 0 readyfast storefast 0 bias
vibfast ibiasfast ibiasloadfast 0
xloadfast1 ibiasloadfast ibiasloadfast 0 0 sg13_hv_nmos w=2u l=20u
xloadfast2 ibiasloadfast ibiasloadfast 0 0 sg13_hv_nmos w=2u l=20u
xcreadyfast readyfast 0 cparasitic c=20f
vstorefast supplyfast 0 pwl(0 0 10m {vdd})
rstorefast supplyfast storefast 10

* storage ramp over 1 s
xbiasslow ibiasslow ibiasslow_short 0 readyslow storeslow 0 bias
vibslow ibiasslow ibiasloadslow 0
xloadslow1 ibiasloadslow ibiasloadslow 0 0 sg13_hv_nmos w=2u l=20u
xloadslow2 ibiasloadslow ibiasloadslow 0 0 sg13_hv_nmos w=2u l=20u
xcreadyslow readyslow 0 cparasitic c=20f
vstoreslow supplyslow 0 pwl(0 0 1 {vdd})
rstoreslow supplyslow storeslow 10

* only the vectors that the measurement reads
.save i(vibref) i(vibfast) i(vibslow) v(readyref) v(readyfast) v(readyslow)

.control
tran 10u 1.005 0 20u
let i_reference = i(vibref)
let i_fast = i(vibfast)
let i_slow = i(vibslow)
let ready_reference = v(readyref)
let ready_fast = v(readyfast)
let ready_slow = v(readyslow)
set wr_singlescale
set wr_vecnames
wrdata waves.txt i_reference i_fast i_slow ready_reference ready_fast ready_slow
.endc
.end
