// Access time of the model on the macro bench's write and opposite read on one column.

`timescale 1ns / 1ps

module read_bench;

  localparam real PERIOD_NS = 10.0;
  localparam real FIRST_EDGE_NS = 5.0;
  localparam real HOLD_NS = 0.3;
  localparam int CYCLES = 5;
  localparam int SETTLING_CYCLES = 1;

  reg clock = 0;
  reg write_enable;
  reg [5:0] address;
  reg [3:0] data;
  wire [3:0] q;
  real supply_v;
  real droop_v;
  real pin_v;
  real edge_ns;
  real access_ns[CYCLES];
  reg [3:0] expected[CYCLES];
  reg is_read[CYCLES];
  int cycle;

  biolat_model dut (.CLK(clock), .WE(write_enable), .A(address), .D(data), .Q(q),
                    .VDD(pin_v), .VSS(0.0));

  // plan, as the macro's model read stimulus
  task automatic operation(int index, bit write, int word_address, reg [3:0] word);
    is_read[index] = !write;
    expected[index] = word;
    write_enable = write;
    address = word_address;
    data = write ? word : data;
  endtask

  always @(q) if (is_read[cycle]) access_ns[cycle] = $realtime - edge_ns;

  initial begin
    if (!$value$plusargs("supply=%f", supply_v)) $fatal(1, "no +supply=VOLTS given");
    // A drooped read sees the supply pin lowered by the droop's depth for the whole read.
    if (!$value$plusargs("droop=%f", droop_v)) droop_v = 0;
    pin_v = supply_v - droop_v;
    data = 0;
    #0.001;
    // checkerboard state of the words used
    dut.load_word(1, 4'hF);
    dut.load_word(5, 4'h0);

    for (cycle = 0; cycle < CYCLES; cycle++) begin
      access_ns[cycle] = -1;
      case (cycle)
        0: operation(0, 0, 1, 4'hF);
        1: operation(1, 1, 1, 4'hF);
        2: operation(2, 0, 5, 4'h0);
        3: operation(3, 1, 5, 4'h0);
        4: operation(4, 0, 1, 4'hF);
      endcase
      #(FIRST_EDGE_NS + cycle * PERIOD_NS - $realtime);
      clock = 1;
      edge_ns = $realtime;
      #HOLD_NS;
      #(PERIOD_NS / 2 - HOLD_NS) clock = 0;
      #(PERIOD_NS / 2 - 0.001);
      if (is_read[cycle]) begin
        if (q !== expected[cycle]) $fatal(1, "cycle %0d read %h, expected %h", cycle, q, expected[cycle]);
        if (access_ns[cycle] < 0) $fatal(1, "cycle %0d: Q did not move", cycle);
        if (cycle >= SETTLING_CYCLES) $display("read_%0d_access_ns = %0.4f", cycle, access_ns[cycle]);
      end
    end
    $display("split_at_sense_mv = %0.3f", 1e3 * dut.split_at_sense_v());
    $finish;
  end

endmodule
