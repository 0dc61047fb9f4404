// March C- over all 64 words of many model macros, each with fresh offset draws, at
// each data-line split of a sweep. One lane of a wide word is one macro, so 64
// macros run side by side through the same march.

`timescale 1ns / 1ps

module march_bench;

  localparam int LANES = 64;
  localparam int BITS = 4;
  localparam int WORDS = 64;
  localparam int WIDTH = LANES * BITS;

  reg [WIDTH-1:0] memory[WORDS];
  reg [WIDTH-1:0] fails_reading_zero;
  reg [WIDTH-1:0] fails_reading_one;
  localparam int MAX_SPLITS = 1001;
  longint reads;
  longint failures;
  longint reads_at[MAX_SPLITS];
  longint failures_at[MAX_SPLITS];
  int splits;
  int macros;
  int seed;
  real split_step_mv;
  real split_stop_mv;
  real droop_v;

  biolat_model dut (.CLK(1'b0), .WE(1'b0), .A(6'd0), .D(4'd0), .Q(),
                    .VDD(0.0), .VSS(0.0));

  // Box-Muller on the seeded generator
  function automatic real uniform();
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  real least_split_one_v[WIDTH];
  real least_split_zero_v[WIDTH];

  // fresh offsets
  // The droop shift is applied against the value read, the worst case of either sign.
  task draw_offsets;
    real offset_v;
    for (int lane_bit = 0; lane_bit < WIDTH; lane_bit++) begin
      offset_v = 1e-3 * (dut.offset_mean_mv + dut.offset_sigma_mv * gaussian());
      least_split_one_v[lane_bit] = dut.least_split_v(1, offset_v, droop_v);
      least_split_zero_v[lane_bit] = dut.least_split_v(0, offset_v, -droop_v);
    end
  endtask

  task find_failing_slices(input real split_v);
    for (int lane_bit = 0; lane_bit < WIDTH; lane_bit++) begin
      fails_reading_one[lane_bit] = split_v <= least_split_one_v[lane_bit];
      fails_reading_zero[lane_bit] = split_v <= least_split_zero_v[lane_bit];
    end
  endtask

  // March C-: up/down (w0); up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); up/down (r0)
  // Each read takes a word through the fail masks of its lanes and counts the wrong bits. The
  // reads are written out in place because a function call costs Icarus three times the read.
  reg [WIDTH-1:0] wrong;

  `define MARCH_READ(address, value) \
    wrong = memory[address] ^ ((memory[address] & fails_reading_one) \
            | (~memory[address] & fails_reading_zero)) ^ {WIDTH{value}}; \
    if (wrong != 0) failures += $countones(wrong); \
    reads += WIDTH;

  task march;
    for (int a = 0; a < WORDS; a++) memory[a] = '0;
    for (int a = 0; a < WORDS; a++) begin `MARCH_READ(a, 1'b0) memory[a] = '1; end
    for (int a = 0; a < WORDS; a++) begin `MARCH_READ(a, 1'b1) memory[a] = '0; end
    for (int a = WORDS - 1; a >= 0; a--) begin `MARCH_READ(a, 1'b0) memory[a] = '1; end
    for (int a = WORDS - 1; a >= 0; a--) begin `MARCH_READ(a, 1'b1) memory[a] = '0; end
    for (int a = 0; a < WORDS; a++) begin `MARCH_READ(a, 1'b0) end
  endtask

  initial begin
    if (!$value$plusargs("macros=%d", macros)) $fatal(1, "no +macros=N given");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N given");
    if (!$value$plusargs("split_step_mv=%f", split_step_mv)) $fatal(1, "no +split_step_mv given");
    if (!$value$plusargs("split_stop_mv=%f", split_stop_mv)) $fatal(1, "no +split_stop_mv given");
    if (!$value$plusargs("droop_v=%f", droop_v)) $fatal(1, "no +droop_v given");
    if (macros % LANES != 0) $fatal(1, "macros must be a multiple of %0d", LANES);
    #1;

    splits = $rtoi(split_stop_mv / split_step_mv + 1e-6) + 1;
    if (splits > MAX_SPLITS || split_step_mv <= 0) $fatal(1, "the split sweep has too many points");
    for (int point = 0; point < splits; point++) begin
      reads_at[point] = 0;
      failures_at[point] = 0;
    end

    for (int batch = 0; batch < macros / LANES; batch++) begin
      draw_offsets();
      for (int point = 0; point < splits; point++) begin
        find_failing_slices(1e-3 * split_step_mv * point);
        reads = 0;
        failures = 0;
        march();
        reads_at[point] += reads;
        failures_at[point] += failures;
      end
    end

    for (int point = 0; point < splits; point++)
      $display("march split_mv %0.3f reads %0d failures %0d", split_step_mv * point,
               reads_at[point], failures_at[point]);
    $finish;
  end

endmodule
