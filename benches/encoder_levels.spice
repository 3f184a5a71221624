* encoder outputs at every instant of latch_at: the bridge output and the driver input
* within 10 % of the rail that the code of latch_codes asks for, after the testbench's own control block

.control
echo encoder: rtl/fogs_encoder.sv in Icarus through d_cosim
let encoder_faults = 0
let j = 0
dowhile j lt length(latch_at)
  let at = latch_at[j]
  let unary = floor(latch_codes[j]/16)
  let rest = latch_codes[j] - 16*unary
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let expected = dvdd*(unary ge $k)
    meas tran driven find v(xdut.t$k) at=$&at
    meas tran bridged find v(xdut.rtl_t$k) at=$&at
    if abs(driven - expected) gt 0.1*dvdd | abs(bridged - expected) gt 0.1*dvdd
      let encoder_faults = encoder_faults + 1
    end
  end
  foreach k 0 1 2 3
    let expected = dvdd*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    meas tran driven find v(xdut.b$k) at=$&at
    meas tran bridged find v(xdut.rtl_b$k) at=$&at
    if abs(driven - expected) gt 0.1*dvdd | abs(bridged - expected) gt 0.1*dvdd
      let encoder_faults = encoder_faults + 1
    end
  end
  let j = j + 1
end
echo encoder_faults = $&encoder_faults
.endc
