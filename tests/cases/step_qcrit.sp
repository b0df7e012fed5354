* lpflow_inputiso1p_1 with A and SLEEP low, a negative strike on a_68_297: the critical charge bisected at a
* maximum step of 2 ps, then at each half step in turn, until halving moves it by less than a tenth of its
* bound (5% or 0.5 fC)
.include header.spice
.include struck.spice
.include next.spice
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_a a 0 0
v_sleep sleep 0 0
xdut a sleep vgnd vnb vpb vpwr x a_68_297 inputiso1p_struck
c_x x 0 {{added}}
xnext x vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
xlast y vgnd vnb vpb vpwr z sky130_fd_sc_hd__inv_1
isrc 0 a_68_297 exp(0 0 100p 5p 100p 50p)
.control
* Vectors made by let land in the current plot, so every transient's plot is destroyed before the next
* let, and the swing is carried across in a variable.
let steps = vector(5)
let steps[0] = 2p
let steps[1] = 1p
let steps[2] = 0.5p
let steps[3] = 0.25p
let steps[4] = 0.125p
let found = vector(5) * 0
let lo = {{low}}
let hi = {{high}}
let last = 0
let k = 0
let done = 0
while done = 0
  let tmax = steps[k]

  * the bracket's top must upset and its bottom must not, each widened by doubling at most 8 times
  let phase = 0
  let widened = 0
  while phase < 3
    let charge = (lo + hi) / 2
    if phase = 0
      let charge = hi
    end
    if phase = 1
      let charge = lo
    end
    let ipeak = -charge / 45e-12
    alter @isrc[exp] = [ 0 $&ipeak 100p 5p 100p 50p ]
    tran 0.1p 5n 0 $&tmax
    let swing = vecmax(abs(v(x) - v(x)[0]))
    set swing = "$&swing"
    destroy all
    let upset = 0
    if $swing gt 0.9
      let upset = 1
    end
    if phase = 2
      if upset = 1
        let hi = charge
      else
        let lo = charge
      end
      if hi - lo lt 1e-3 * hi
        let phase = 3
      end
    end
    if phase = 1
      if upset = 1
        let hi = lo
        let lo = lo / 2
        let widened = widened + 1
      else
        let phase = 2
      end
    end
    if phase = 0
      if upset = 1
        let phase = 1
      else
        let lo = hi
        let hi = 2 * hi
        let widened = widened + 1
      end
    end
    if widened > 8
      echo "error: no bracket at step $&tmax" >> values.txt
      quit
    end
  end

  let found[k] = hi
  let bound = 0.05 * hi
  if bound lt 0.5e-15
    let bound = 0.5e-15
  end
  if k > 0 & abs(hi - last) lt 0.1 * bound
    let done = 1
  end
  let last = hi
  let k = k + 1
  if k = 5
    let done = 1
  end
  let lo = 0.9 * hi
  let hi = 1.1 * hi
end
echo "steps_run = $&k" >> values.txt
let k = 0
while k < 5
  let q = found[k]
  echo "q_$&k = $&q" >> values.txt
  let k = k + 1
end
quit
.endc
.end
