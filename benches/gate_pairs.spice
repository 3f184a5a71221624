* gate pairs within 10 % of their rails at every instant of check_at, after the testbench's own control block
* the pairs are xdut.gpK and xdut.gnK unless the testbench sets gp_path and gn_path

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
    if not ((gp lt lo & gn gt hi) | (gp gt hi & gn lt lo))
      let gate_faults = gate_faults + 1
    end
  end
  let instant = instant + 1
end
echo gate_faults = $&gate_faults
quit
.endc
