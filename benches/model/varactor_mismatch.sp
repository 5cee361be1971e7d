arrsteer model: varactor fingers and DC blocks under mismatch
*--------------------------------------------------------------------
* varactor_mismatch.sp   finger C-V and DC block spread
*--------------------------------------------------------------------
* mismatch.inc is written by the model bench from the simulated netlist:
* forty copies of the loads' commonest finger (rf1..rf40, gate on ng,
* sources vf1..vf40) and twenty of their DC block (m1..m20, sources
* vm1..vm20), each on its own AC source. Run with the kit's mismatch on,
* every copy is one sample.

.include mismatch.inc

Vg ng 0 0.45

.control
set num_threads=1
option temp=27

*==== C-V at VSB 0.45 V, VGS -0.1 to 1.1 V ==============================
let k = 0
while k < 25
  let vgate = 0.45 - 0.1 + 0.05*k
  alter vg dc = $&vgate
  ac lin 1 2.45e9 2.45e9
  let vgs = -0.1 + 0.05*k
  foreach copy 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
    let yfinger = -i(vf$copy)
    let cfinger = imag(yfinger)/(2*pi*2.45e9)
    echo "finger $copy $&vgs $&cfinger"
  end
  if k eq 0
    foreach copy 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
      let yblock = -i(vm$copy)
      let cblock = imag(yblock)/(2*pi*2.45e9)
      echo "block $copy $&cblock"
    end
  end
  destroy all
  let k = k + 1
end
.endc
.end
