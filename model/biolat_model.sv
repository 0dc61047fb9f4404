// Real-valued model of the BIOLAT macro, one term a parameter of one corner.
// A read lets the cell's current slew the bitline from the wordline's rise, the
// data line follows behind the read switch, and at SAE the amplifier decides
// against its offset plus the droop shift, resolves (later by the droop's delay when the
// supply stands below its nominal value) and drives Q. The
// parameters are read at time zero from the file named by +parameters=FILE.

`timescale 1ns / 1ps

module biolat_model (
    input  wire       CLK,
    input  wire       WE,
    input  wire [5:0] A,
    input  wire [3:0] D,
    output reg  [3:0] Q,
    input  real       VDD,
    input  real       VSS
);

  localparam int WORDS = 64;
  localparam int BITS = 4;
  localparam int TERMS = 15;

  // terms
  real supply_v;
  real wordline_delay_ns;
  real cell_current_ua;
  real bitline_capacitance_ff;
  real mux_time_constant_ns;
  real switch_drop_v;
  real sense_delay_ns;
  real kickback_share;
  real offset_mean_mv;
  real offset_sigma_mv;
  real droop_sensitivity_mv_per_v;
  real resolve_offset_ns;
  real latch_time_constant_ns;
  real output_delay_ns;
  real droop_delay_ns_per_v;

  reg [BITS-1:0] memory[WORDS];

  // parameter file
  // The term's index, or -1 for a name that is not a term.
  function automatic int assign_term(string name, real value);
    if (name == "supply_v") begin supply_v = value; return 0; end
    else if (name == "wordline_delay_ns") begin wordline_delay_ns = value; return 1; end
    else if (name == "cell_current_ua") begin cell_current_ua = value; return 2; end
    else if (name == "bitline_capacitance_ff") begin bitline_capacitance_ff = value; return 3; end
    else if (name == "mux_time_constant_ns") begin mux_time_constant_ns = value; return 4; end
    else if (name == "switch_drop_v") begin switch_drop_v = value; return 5; end
    else if (name == "sense_delay_ns") begin sense_delay_ns = value; return 6; end
    else if (name == "kickback_share") begin kickback_share = value; return 7; end
    else if (name == "offset_mean_mv") begin offset_mean_mv = value; return 8; end
    else if (name == "offset_sigma_mv") begin offset_sigma_mv = value; return 9; end
    else if (name == "droop_sensitivity_mv_per_v") begin droop_sensitivity_mv_per_v = value; return 10; end
    else if (name == "resolve_offset_ns") begin resolve_offset_ns = value; return 11; end
    else if (name == "latch_time_constant_ns") begin latch_time_constant_ns = value; return 12; end
    else if (name == "output_delay_ns") begin output_delay_ns = value; return 13; end
    else if (name == "droop_delay_ns_per_v") begin droop_delay_ns_per_v = value; return 14; end
    return -1;
  endfunction

  task automatic read_parameters();
    string path;
    string name;
    real value;
    int file;
    int term;
    int status;
    bit [TERMS-1:0] found;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %0s", path);
    found = '0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%s", name);
      if (status != 1) break;
      status = $fscanf(file, "%f", value);
      if (status != 1) $fatal(1, "%0s: no number after %0s", path, name);
      if (value != value) $fatal(1, "%0s: %0s is not a number", path, name);
      term = assign_term(name, value);
      if (term < 0) $fatal(1, "%0s: unknown term %0s", path, name);
      if (found[term]) $fatal(1, "%0s: %0s given twice", path, name);
      found[term] = 1;
    end
    $fclose(file);
    if (found != '1) $fatal(1, "%0s: %0d of the %0d terms found", path, $countones(found), TERMS);
    if (supply_v <= 0 || cell_current_ua <= 0 || bitline_capacitance_ff <= 0
        || mux_time_constant_ns <= 0 || switch_drop_v <= 0 || offset_sigma_mv <= 0
        || latch_time_constant_ns <= 0 || sense_delay_ns <= wordline_delay_ns
        || kickback_share >= 1)
      $fatal(1, "%0s: a term is out of its range", path);
  endtask

  initial begin
    read_parameters();
    Q = '0;
  end

  // bitline slew, dV/dt = I_cell / C_BL from the wordline's rise
  function automatic real bitline_drop_v(real since_wordline_ns);
    real slope_v_per_ns = cell_current_ua / bitline_capacitance_ff;
    if (since_wordline_ns <= 0) return 0;
    return (slope_v_per_ns * since_wordline_ns < supply_v) ? slope_v_per_ns * since_wordline_ns : supply_v;
  endfunction

  // data line, the bitline's ramp through a first-order lag, no lower than VDD - V_sw
  function automatic real data_line_split_v(real since_wordline_ns);
    real slope_v_per_ns = cell_current_ua / bitline_capacitance_ff;
    real tau = mux_time_constant_ns;
    real drop;
    if (since_wordline_ns <= 0) return 0;
    drop = slope_v_per_ns * (since_wordline_ns - tau * (1 - $exp(-since_wordline_ns / tau)));
    if (drop > bitline_drop_v(since_wordline_ns)) drop = bitline_drop_v(since_wordline_ns);
    return (drop < switch_drop_v) ? drop : switch_drop_v;
  endfunction

  function automatic real split_at_sense_v();
    return data_line_split_v(sense_delay_ns - wordline_delay_ns);
  endfunction

  // decision
  // A stored one is read correctly when the split exceeds V_os + S_droop * droop, a stored
  // zero when it exceeds -(V_os + S_droop * droop). The offset was bisected on the split at
  // SAE with floating data lines, so it carries the same kickback loss as the split, and
  // the latch sees both reduced by (1 - k).
  function automatic real least_split_v(bit stored, real offset_v, real droop_v);
    real threshold = offset_v + 1e-3 * droop_sensitivity_mv_per_v * droop_v;
    return stored ? threshold : -threshold;
  endfunction

  function automatic real latch_input_v(bit stored, real split_v, real offset_v, real droop_v);
    real margin = (1 - kickback_share) * (split_v - least_split_v(stored, offset_v, droop_v));
    return stored ? margin : -margin;
  endfunction

  // resolve time, t0 + tau ln(V_half / input)
  function automatic real resolve_ns(real input_v);
    real magnitude = (input_v < 0) ? -input_v : input_v;
    if (magnitude < 1e-9) magnitude = 1e-9;
    return resolve_offset_ns + latch_time_constant_ns * $ln(0.5 * supply_v / magnitude);
  endfunction

  // cycle
  // Inputs are taken at the rising edge, as the input latches close there.
  always @(posedge CLK) begin : cycle
    reg [5:0] address;
    reg [BITS-1:0] data;
    reg [BITS-1:0] stored;
    reg write;
    real edge_ns;
    real droop_v;
    real input_v;
    real access_ns;
    address = A;
    data = D;
    write = WE;
    edge_ns = $realtime;

    if (write) begin
      #(wordline_delay_ns) memory[address] = data;
    end else begin
      stored = memory[address];
      #(sense_delay_ns);
      droop_v = supply_v - (VDD - VSS);
      for (int bit_index = 0; bit_index < BITS; bit_index++) begin
        input_v = latch_input_v(stored[bit_index], split_at_sense_v(), 1e-3 * offset_mean_mv, droop_v);
        access_ns = sense_delay_ns + resolve_ns(input_v) + output_delay_ns
                    + droop_delay_ns_per_v * ((droop_v > 0) ? droop_v : 0);
        Q[bit_index] <= #(access_ns - sense_delay_ns) (input_v > 0);
      end
    end
  end

  // array access for a bench without clocked cycles
  task automatic load_word(int address, reg [BITS-1:0] word);
    memory[address] = word;
  endtask

endmodule
