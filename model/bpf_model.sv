`timescale 1ns / 1ps

module bpf_model (
  input  logic clk,
  input  logic rst_n,
  input  real  in_diff,
  output real  bp_diff,
  output real  lp_diff
);

  localparam int NAMES = 18;
  localparam int MAX_POINTS = 4096;
  localparam int SOLVER_STEPS = 40;

  // parameters
  string names[NAMES];
  real   values[NAMES];
  bit    seen[NAMES];
  real   table_in[MAX_POINTS];
  real   table_out[MAX_POINTS];
  int    rows;
  bit    ready;

  real alpha1, alpha2, alpha3, alpha_in;
  real gain_a, gain_b;
  real tau_a_phase1, tau_a_phase2, tau_b_phase1, tau_b_phase2;
  real slew_a_phase1, slew_a_phase2, slew_b_phase1, slew_b_phase2;
  real settle_time;
  real pull_a, pull_b;
  real load_a, load_b;
  real centre_in, centre_slope;

  // integrator state: the output that each integrating capacitor's charge holds, the output at
  // the end of phase 2 and the output that the branches sample at the end of phase 1
  real held_a, held_b;
  real out_a, out_b;
  real sample_a, sample_b;

  function automatic bit is_space(byte character);
    // space, tab, carriage return, line feed
    return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // sign, digits with at most one point, optional exponent
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic int name_index(string name);
    for (int index = 0; index < NAMES; index++)
      if (names[index] == name) return index;
    return -1;
  endfunction

  task automatic read_parameters();
    string file, line, word, key, first, second;
    int descriptor, count, number, index, position, start;
    real value;

    names[0]  = "alpha1";        names[1]  = "alpha2";
    names[2]  = "alpha3";        names[3]  = "alpha_in";
    names[4]  = "gain_a";        names[5]  = "gain_b";
    names[6]  = "tau_a_phase1";  names[7]  = "tau_a_phase2";
    names[8]  = "tau_b_phase1";  names[9]  = "tau_b_phase2";
    names[10] = "slew_a_phase1"; names[11] = "slew_a_phase2";
    names[12] = "slew_b_phase1"; names[13] = "slew_b_phase2";
    names[14] = "settle_time";   names[15] = "transfer_points";
    names[16] = "pull_a";        names[17] = "pull_b";

    if (!$value$plusargs("params=%s", file))
      $fatal(1, "bpf_model: no parameter file given (+params=FILE)");
    descriptor = $fopen(file, "r");
    if (descriptor == 0)
      $fatal(1, "bpf_model: cannot open parameter file %s", file);

    rows = 0;
    number = 0;
    while ($fgets(line, descriptor) > 0) begin
      number++;

      // split into words
      count = 0;
      position = 0;
      while (position < line.len()) begin
        while (position < line.len() && is_space(line[position])) position++;
        if (position >= line.len()) break;
        start = position;
        while (position < line.len() && !is_space(line[position])) position++;
        word = line.substr(start, position - 1);
        if (count == 0) key = word;
        if (count == 1) first = word;
        if (count == 2) second = word;
        count++;
      end

      if (count == 0) continue;
      if (key[0] == "#") continue;

      if (key == "transfer") begin
        if (count != 3 || !is_number(first) || !is_number(second))
          $fatal(1, "bpf_model: %s line %0d garbled: %s", file, number, line);
        if (rows >= MAX_POINTS)
          $fatal(1, "bpf_model: %s has more than %0d transfer rows", file, MAX_POINTS);
        table_in[rows] = first.atoreal();
        table_out[rows] = second.atoreal();
        rows++;
        continue;
      end

      index = name_index(key);
      if (index < 0)
        $fatal(1, "bpf_model: %s line %0d: unknown name %s", file, number, key);
      if (count != 2 || !is_number(first))
        $fatal(1, "bpf_model: %s line %0d garbled: %s", file, number, line);
      if (seen[index])
        $fatal(1, "bpf_model: %s line %0d: %s given twice", file, number, key);
      value = first.atoreal();
      values[index] = value;
      seen[index] = 1;
    end
    $fclose(descriptor);

    for (index = 0; index < NAMES; index++)
      if (!seen[index]) $fatal(1, "bpf_model: %s lacks %s", file, names[index]);

    alpha1 = values[0];        alpha2 = values[1];
    alpha3 = values[2];        alpha_in = values[3];
    gain_a = values[4];        gain_b = values[5];
    tau_a_phase1 = values[6];  tau_a_phase2 = values[7];
    tau_b_phase1 = values[8];  tau_b_phase2 = values[9];
    slew_a_phase1 = values[10]; slew_a_phase2 = values[11];
    slew_b_phase1 = values[12]; slew_b_phase2 = values[13];
    settle_time = values[14];
    pull_a = values[16];       pull_b = values[17];
    load_a = (alpha_in < 0.0 ? -alpha_in : alpha_in) + (alpha1 < 0.0 ? -alpha1 : alpha1);
    load_b = (alpha2 < 0.0 ? -alpha2 : alpha2) + (alpha3 < 0.0 ? -alpha3 : alpha3);

    for (index = 4; index < 15; index++)
      if (!(values[index] > 0.0))
        $fatal(1, "bpf_model: %s must be positive, reads %g", names[index], values[index]);
    for (index = 16; index < NAMES; index++)
      if (!(values[index] >= 0.0 && values[index] < 1.0))
        $fatal(1, "bpf_model: %s must lie in [0, 1), reads %g", names[index], values[index]);
    if (values[15] != rows)
      $fatal(1, "bpf_model: transfer_points is %g but %0d transfer rows follow", values[15], rows);
    if (rows < 2)
      $fatal(1, "bpf_model: the transfer table needs at least two rows");
    for (index = 1; index < rows; index++)
      if (!(table_in[index] > table_in[index - 1]) || !(table_out[index] > table_out[index - 1]))
        $fatal(1, "bpf_model: transfer row %0d is not above row %0d in VIN and VOUT", index, index - 1);
    if (table_out[0] > 0.0 || table_out[rows - 1] < 0.0)
      $fatal(1, "bpf_model: the transfer table does not cross zero output");

    // centre at zero output, slope averaged over the rows either side
    index = segment(0.0);
    centre_in = table_in[index] - table_out[index] * slope(index);
    if (table_out[index] == 0.0 && index > 0)
      centre_slope = 0.5 / slope(index) + 0.5 / slope(index - 1);
    else
      centre_slope = 1.0 / slope(index);
  endtask

  // input per output of one table segment
  function automatic real slope(int index);
    return (table_in[index + 1] - table_in[index]) / (table_out[index + 1] - table_out[index]);
  endfunction

  // segment that holds an output, the end segments beyond the table
  function automatic int segment(real output_value);
    int low = 0;
    int high = rows - 1;
    int middle;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (table_out[middle] <= output_value) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  // OTA input that holds an output, with the input axis scaled to the OTA's gain
  function automatic real ota_input(real output_value, real gain);
    int index = segment(output_value);
    real table_value = table_in[index] + (output_value - table_out[index]) * slope(index);
    return (table_value - centre_in) * centre_slope / gain;
  endfunction

  function automatic real ota_input_slope(real output_value, real gain);
    return slope(segment(output_value)) * centre_slope / gain;
  endfunction

  // Charge at the summing node with the node at -input: the branches bring transfer (the ideal
  // step, signed ratios times sampled sources) and load the node with the sum of their ratios.
  function automatic real integrate(real held, real transfer, real load, real gain);
    real target = transfer + held + ota_input(held, gain);
    real low = target < 0.0 ? target : 0.0;
    real high = target < 0.0 ? 0.0 : target;
    real estimate = target / (1.0 + (1.0 + load) / gain);
    real residual, next;
    for (int step = 0; step < SOLVER_STEPS; step++) begin
      residual = estimate + (1.0 + load) * ota_input(estimate, gain) - target;
      if (residual > 0.0) high = estimate;
      else low = estimate;
      next = estimate - residual / (1.0 + (1.0 + load) * ota_input_slope(estimate, gain));
      if (!(next > low && next < high)) next = 0.5 * (low + high);
      // a step that changes nothing would change nothing in the steps left
      if (next == estimate) break;
      estimate = next;
    end
    return estimate;
  endfunction

  // fraction of a step left after slewing, then exponential settling
  function automatic real unsettled(real step, real tau, real slew, real time_left);
    real size = step < 0.0 ? -step : step;
    real slewing;
    if (size == 0.0) return 0.0;
    if (size <= slew * tau) return $exp(-time_left / tau);
    slewing = (size - slew * tau) / slew;
    if (slewing >= time_left) return 1.0 - slew * time_left / size;
    return slew * tau * $exp(-(time_left - slewing) / tau) / size;
  endfunction

  function automatic real settle(real start, real target, real tau, real slew);
    return target - (target - start) * unsettled(target - start, tau, slew, settle_time);
  endfunction

  initial begin
    ready = 0;
    held_a = 0.0;
    held_b = 0.0;
    out_a = 0.0;
    out_b = 0.0;
    sample_a = 0.0;
    sample_b = 0.0;
    read_parameters();
    ready = 1;
  end

  // State is worked out in order with blocking assignments, and the outputs change by
  // nonblocking ones so that a reader at the same edge sees the old value.
  always @(posedge clk or negedge clk or negedge rst_n) begin
    real next_a, next_b;
    if (!rst_n || !ready) begin
      held_a = 0.0;
      held_b = 0.0;
      out_a = 0.0;
      out_b = 0.0;
      sample_a = 0.0;
      sample_b = 0.0;
      bp_diff <= 0.0;
      lp_diff <= 0.0;
    end else if (clk) begin
      // phase 1: integrators hold, outputs recover from the pull of the emptied sampling capacitors
      sample_a = settle((1.0 - pull_a) * out_a, held_a, tau_a_phase1, slew_a_phase1);
      sample_b = settle((1.0 - pull_b) * out_b, held_b, tau_b_phase1, slew_b_phase1);
      bp_diff <= sample_a;
      lp_diff <= sample_b;
    end else begin
      // phase 2: every branch transfers what it sampled in phase 1
      next_a = integrate(held_a, alpha_in * in_diff - alpha1 * sample_b, load_a, gain_a);
      next_b = integrate(held_b, alpha2 * sample_a - alpha3 * sample_b, load_b, gain_b);
      out_a = settle(sample_a, next_a, tau_a_phase2, slew_a_phase2);
      out_b = settle(sample_b, next_b, tau_b_phase2, slew_b_phase2);

      // The summing node is off virtual ground by the part of the step still to come. When the
      // branches open, their top plates take load / (1 + load) of that part with them, and the
      // integrating capacitor keeps the rest, which the output completes in phase 1.
      held_a = out_a + (next_a - out_a) / (1.0 + load_a);
      held_b = out_b + (next_b - out_b) / (1.0 + load_b);

      // written as a range so that no simulator folds away a test of x != x
      if (!(held_a > -1.0e300 && held_a < 1.0e300 && held_b > -1.0e300 && held_b < 1.0e300))
        $fatal(1, "bpf_model: integrator output is not a number at %t", $realtime);
      bp_diff <= out_a;
      lp_diff <= out_b;
    end
  end

endmodule
