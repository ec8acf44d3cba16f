* ---------------------------------------------------------------------------
* openloop.spice  op-amp in its network, loop broken for ac and tran
* ---------------------------------------------------------------------------
* Included by sizing/sheet.py after the models, csa_opamp, csa_network and
* the parameters vdd, ref, load, ibias and step. The big inductor
* closes the loop for the operating point only, so ac and tran see the
* op-amp open with its real output load: 10 pF and the network's own legs.
* The big capacitor drives inn from vdrive in ac (1 V) and in tran (steps
* of +-step from the operating point). iinj puts a current into foldb for
* the second ac, which sees the fold, x and out nodes without the input
* pair and the mirror.

* supply and shunt sources through 50 Ohm
vdd    vdd   0     {vdd}
vsp    spx   0     0
rsp    spx   sp    50
vsn    snx   0     0
rsn    snx   sn    50
vref   refx  0     {ref}
rref   refx  ref   50

* network and op-amp
xnet   sp    sn    ref   inp   innet outnet 0 csa_network
vprobe out   outnet 0
xoa    inp   inn   out   folda foldb ib    vdd   vdd   0  csa_opamp  $ en at vdd: on
iib    ib    0     {ibias}
cload  out   0     {load}
iinj   0     foldb dc 0 ac 0

* loop break
lbreak innet inn   1e9
cbreak inn   drive 1
vdrive drive 0     dc 0 ac 1
+ pwl(0 0  1u 0  1.01u {step}  3u {step}  3.01u {-step}  5u {-step}  5.01u {step}  7u {step})
