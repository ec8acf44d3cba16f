* model: csa.va in the ac bench's circuit (a stand-in of model/bench.py's deck, for model/records.py)
.param vdd=1.62
.temp 105
.model csa_va csa_model
+ rin=28201.1
+ ratio=20
+ a0=82x78.91
+ gbw=18935400
+ f0=5590200
+ zeta=0.728867
+ vos16=-0.000200766
+ dac_step=0.00067354
+ psr0=1.97
+ psr_fz=1e+15
+ psr_fp=210343
+ vdd0=1.62
+ vmid=0.81
+ idd0=0.000156284
.end
