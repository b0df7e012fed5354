* lpflow_inputiso1p_1 with A and SLEEP low, a negative strike on a_68_297, critical charge by bisection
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
* Vectors made by let land in the current plot, so every transient's plot is destroyed before
* the next let, and its swing is carried across in a variable.
let quiet = 0
let low = 0
let charge = 1e-15
let bracketed = 0
while charge le 1e-11
  let ipeak = -charge / 45e-12
  alter @isrc[exp] = [ 0 $&ipeak 100p 5p 100p 50p ]
  tran 1p 5n
  let level = v(x)[0]
  let swing = vecmax(abs(v(x) - level))
  set level = "$&level"
  set swing = "$&swing"
  destroy all
  let quiet = $level
  if $swing gt 0.9
    let bracketed = 1
    break
  end
  let low = charge
  let charge = 2 * charge
end

* halve the bracket
let high = charge
let converged = 0
if bracketed eq 1
  while high - low gt 1e-3 * high
    let charge = (low + high) / 2
    let ipeak = -charge / 45e-12
    alter @isrc[exp] = [ 0 $&ipeak 100p 5p 100p 50p ]
    tran 1p 5n
    let swing = vecmax(abs(v(x) - v(x)[0]))
    set swing = "$&swing"
    destroy all
    if $swing gt 0.9
      let high = charge
    else
      let low = charge
    end
  end
  let converged = 1
end

echo "qcrit = $&high" >> values.txt
echo "converged = $&converged" >> values.txt
echo "quiet = $&quiet" >> values.txt
quit
.endc
.end
