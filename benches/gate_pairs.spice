* gate pairs within 10 % of their rails at every instant of check_at, after the testbench's own control block
* the pairs are xdut.gpK and xdut.gnK unless the testbench sets gp_path and gn_path
* with expect_codes set, each pair must also steer as the code of that instant in check_code asks

.control
if $?gp_path = 0
  set gp_path = xdut.gp
  set gn_path = xdut.gn
end
let lo = 0.1*dvdd
let hi = 0.9*dvdd
let gate_faults = 0
let instant = 0
dowhile instant lt length(check_at)
  let at = check_at[instant]
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 b0 b1 b2 b3
    meas tran gp find v($gp_path$k) at=$&at
    meas tran gn find v($gn_path$k) at=$&at
    let on = (gp lt lo) & (gn gt hi)
    let off = (gp gt hi) & (gn lt lo)
    if not (on | off)
      let gate_faults = gate_faults + 1
    end
  end

  * unary k on from upper nibble k, binary bit b on with its bit
  if $?expect_codes
    let code = check_code[instant]
    let unary = floor(code/16 + 0.01)
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran gp find v($gp_path$k) at=$&at
      let expected = unary ge $k
      if (gp lt lo) ne expected
        let gate_faults = gate_faults + 1
      end
    end
    let rest = code - 16*unary
    set binary_names = ( b3 b2 b1 b0 )
    set binary_weights = ( 8 4 2 1 )
    foreach index 1 2 3 4
      set name = $binary_names[$index]
      set weight = $binary_weights[$index]
      meas tran gp find v($gp_path$name) at=$&at
      let expected = rest ge $weight
      if expected
        let rest = rest - $weight
      end
      if (gp lt lo) ne expected
        let gate_faults = gate_faults + 1
      end
    end
  end
  let instant = instant + 1
end
echo gate_faults = $&gate_faults
quit
.endc
