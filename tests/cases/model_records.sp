* model: csa.va in the ac bench's circuit (a stand-in of model/bench.py's deck, for model/records.py)
.param vdd=1.62
.temp 105
.model csa_va csa_model
+ rin=28201.1
+ ratio=20
+ a0=8278.91
+ gbw=18935400
+ f0=5590200
+ zeta=0.728867
+ sr_rise=1.9e+06
+ sr_fall=3.3e+06
+ vos16=-0.000200766
+ dac_step=0.00067354
+ vdd0=1.62
+ psr_in=4.43e-05
+ psr_n0=0.0412
+ psr_n1=0.281
+ psr_n2=0.0905
+ psr_n3=0.0173
+ psr_n4=0.00062
+ psr_n5=-6.3e-06
+ psr_d1=2.13
+ psr_d2=2.41
+ psr_d3=1.17
+ psr_d4=0.131
+ psr_d5=0.0071
+ vmid=0.81
+ vsat_lo=0
+ vsat_hi=0.0031
+ vknee_lo=0.47
+ vknee_hi=0.151
+ idd0=0.000156284
+ idd_off=1.4e-06
+ roff=842.1
+ t_wake=3.63e-06
.end
