// Edge search of the records. The including testbench defines set_temperature(which, temperature),
// otp_of(which), EDGE_LOW_C, EDGE_HIGH_C, COARSE_STEP_C and FINE_STEP_C.

// Where OTP changes, from the far side of the range in coarse steps and again from the last point
// before the change in fine steps. Rising finds the trip from cold, falling the release from hot.
task automatic find_edge(input int which, input bit rising, output real edge_c, output bit found);
  real start;
  real direction;
  real temperature;
  int index;
  start = rising ? EDGE_LOW_C : EDGE_HIGH_C;
  direction = rising ? 1.0 : -1.0;
  found = 1'b0;
  edge_c = 0.0;

  // Coarse
  set_temperature(which, start);
  if (otp_of(which) == rising) return;
  index = 0;
  temperature = start;
  while (otp_of(which) != rising && direction * (temperature - start) < EDGE_HIGH_C - EDGE_LOW_C) begin
    index++;
    temperature = start + direction * index * COARSE_STEP_C;
    set_temperature(which, temperature);
  end
  if (otp_of(which) != rising) return;

  // Fine, from the last coarse point before the change, reached again from the far side
  set_temperature(which, start);
  temperature = start + direction * (index - 1) * COARSE_STEP_C;
  set_temperature(which, temperature);
  if (otp_of(which) == rising) return;
  index = 0;
  while (otp_of(which) != rising && index <= 2 * COARSE_STEP_C / FINE_STEP_C) begin
    index++;
    set_temperature(which, temperature + direction * index * FINE_STEP_C);
  end
  if (otp_of(which) != rising) return;
  edge_c = temperature + direction * (index - 0.5) * FINE_STEP_C;
  found = 1'b1;
endtask

function automatic string edge_text(input real edge_c, input bit found);
  if (!found) return "none";
  return $sformatf("%0.4f", edge_c);
endfunction
