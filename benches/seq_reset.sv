`timescale 1ns / 1ps

module seq_reset;

  localparam real T_CLK = 250.0;
  localparam real T_FIRST = 1.0;
  localparam real T_STEP = 10.0;
  localparam real T_END = 20000.0;
  localparam int CLOCKS = 4;

  logic en;
  logic clk_running, clk_low, clk_high;
  wire clk_open;
  wire [CLOCKS-1:0] kick, boost, ready;
  wire [5:0] tq[CLOCKS];

  // TRIM unknown through the whole run: EN is low, so no code is taken
  logic [5:0] trim;

  // one sequencer for each clock: running, stopped low, stopped high, undriven
  nr_seq running (.clk(clk_running), .en(en), .trim(trim), .kick(kick[0]), .boost(boost[0]),
                  .ready(ready[0]), .tq(tq[0]));
  nr_seq low (.clk(clk_low), .en(en), .trim(trim), .kick(kick[1]), .boost(boost[1]), .ready(ready[1]),
              .tq(tq[1]));
  nr_seq high (.clk(clk_high), .en(en), .trim(trim), .kick(kick[2]), .boost(boost[2]), .ready(ready[2]),
               .tq(tq[2]));
  nr_seq open (.clk(clk_open), .en(en), .trim(trim), .kick(kick[3]), .boost(boost[3]), .ready(ready[3]),
               .tq(tq[3]));

  always #(T_CLK / 2) clk_running = ~clk_running;

  int samples, unknown;

  task automatic sample(input string output_name, input int clock, input logic value);
    string clocks[CLOCKS] = '{"running", "stopped low", "stopped high", "undriven"};
    samples++;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown++;
      if (unknown <= 20)
        $display("UNKNOWN %0.3f us, clock %s: %s is %b", $realtime / 1000.0, clocks[clock],
                 output_name, value);
    end
  endtask

  // power-up: EN and the clocks go from unknown to their levels at time 0, after every
  // process has started, so that the reset's edge is seen
  initial begin
    en <= 1'b0;
    clk_running <= 1'b0;
    clk_low <= 1'b0;
    clk_high <= 1'b1;
    trim <= 6'bx;
  end

  initial begin
    #(T_FIRST);
    while ($realtime < T_END) begin
      for (int clock = 0; clock < CLOCKS; clock++) begin
        sample("KICK", clock, kick[clock]);
        sample("BOOST", clock, boost[clock]);
        sample("READY", clock, ready[clock]);
        for (int bit_index = 0; bit_index < 6; bit_index++)
          sample($sformatf("TQ%0d", bit_index), clock, tq[clock][bit_index]);
      end
      #(T_STEP);
    end
    $display("SEQ_RESET samples=%0d unknown_outputs=%0d", samples, unknown);
    $finish(0);
  end

endmodule
