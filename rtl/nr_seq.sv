module nr_seq #(
    parameter int N_BOOST = 16,
    parameter int N_READY = 48,
    parameter logic [5:0] TRIM_IDLE = 6'd32
) (
    input  logic clk,
    input  logic en,
    input  logic [5:0] trim,
    output logic kick,
    output logic boost,
    output logic ready,
    output logic [5:0] tq
);

  localparam int WIDTH = $clog2(N_READY + 1);

  logic [1:0] sync;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;
  logic boost_next;
  logic ready_next;
  logic latch;

  // count of cycles since the synchronized release, saturating at N_READY
  always_comb begin
    if (!sync[1]) count_next = '0;
    else if (count == WIDTH'(N_READY)) count_next = count;
    else count_next = count + 1'b1;
  end

  // outputs are registered so that the level shifters never see a glitch
  assign boost_next = sync[0] && (count_next < WIDTH'(N_BOOST));
  assign ready_next = sync[0] && (count_next >= WIDTH'(N_READY));

  // the trim code is taken once, at the edge where the synchronizer first passes EN, and held
  // until EN falls. The analog part starts on EN before that edge, so the idle code is the
  // untrimmed tap.
  assign latch = sync[0] && !sync[1];

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      sync  <= 2'b00;
      count <= '0;
      kick  <= 1'b0;
      boost <= 1'b0;
      ready <= 1'b0;
      tq    <= TRIM_IDLE;
    end else begin
      sync  <= {sync[0], 1'b1};
      count <= count_next;
      kick  <= boost_next;
      boost <= boost_next;
      ready <= ready_next;
      if (latch) tq <= trim;
    end
  end

endmodule
