*--------------------------------------------------------------------
* arrsteer_coil.spice   lumped Q-15 coil model, never drawn
*--------------------------------------------------------------------
* The coils are off the drawn core. Loss is a fixed series R for
* Q = 15 at 2.45 GHz, so Q rises slightly below and falls above.

.subckt arrsteer_coil A B lval=5.01n
.param qcoil=15 fcoil=2.45e9
Lcoil A mid {lval}
Rcoil mid B {2*3.14159265*fcoil*lval/qcoil}
.ends arrsteer_coil
