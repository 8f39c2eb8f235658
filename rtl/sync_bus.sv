// sync_bus: a word from clk_src into clk_dst with a four-phase request/acknowledge
// handshake; req and ack cross through sync2, and the word is stable from req's rise
// until ack returns, so it needs no synchroniser. GATE = 1 puts the word registers on
// clocks gated by their load (clk_gate), open in reset.
// Clocks: clk_src, clk_dst. Resets: rst_src_n, rst_dst_n (hold, dst_data to RST_VAL).

module sync_bus #(
  parameter int WIDTH = 8,                // bits of the word
  parameter logic [WIDTH-1:0] RST_VAL = '0, // hold and dst_data after reset
  parameter bit GATE = 1'b0               // 1: hold and dst_data on gated clocks
) (
  input  logic             clk_src,       // source clock
  input  logic             rst_src_n,     // source reset, active low
  input  logic             src_send,      // send src_data; taken in a cycle with src_ready = 1
  input  logic [WIDTH-1:0] src_data,      // word to send (sampled when taken)
  output logic             src_ready,     // 1: idle, a send this cycle is taken
  input  logic             clk_dst,       // destination clock
  input  logic             rst_dst_n,     // destination reset, active low
  output logic [WIDTH-1:0] dst_data,      // last word received (RST_VAL after reset)
  output logic [WIDTH-1:0] dst_data_n,    // dst_data after this clk_dst edge (for registers kept in step with it)
  output logic             dst_load       // one clk_dst cycle: dst_data changed on the edge before
);

  logic [WIDTH-1:0] hold;   // the word in flight, stable while req or ack_s is high
  logic             req;    // request (clk_src)
  logic             ack;    // acknowledge (clk_dst)
  logic             req_s;  // req in clk_dst
  logic             ack_s;  // ack in clk_src

  sync2 u_sync_req (.clk_dst(clk_dst), .rst_dst_n(rst_dst_n), .d(req), .q(req_s));
  sync2 u_sync_ack (.clk_dst(clk_src), .rst_dst_n(rst_src_n), .d(ack), .q(ack_s));

  assign src_ready = !req && !ack_s;
  assign dst_data_n = (req_s && !ack) ? hold : dst_data;

  logic take_src;   // hold loads on this clk_src edge
  logic take_dst;   // dst_data loads on this clk_dst edge
  logic gclk_src;   // clk_src for hold
  logic gclk_dst;   // clk_dst for dst_data
  assign take_src = src_send && src_ready;
  assign take_dst = req_s && !ack;

  if (GATE) begin : g_gate
    // open in reset too: the words also take RST_VAL on clock edges (a simulator's
    // reset that starts low has no edge)
    clk_gate u_cg_src (.clk(clk_src), .en(take_src || !rst_src_n), .gclk(gclk_src));
    clk_gate u_cg_dst (.clk(clk_dst), .en(take_dst || !rst_dst_n), .gclk(gclk_dst));
  end else begin : g_free
    assign gclk_src = clk_src;
    assign gclk_dst = clk_dst;
  end

  always_ff @(posedge gclk_src or negedge rst_src_n) begin
    if (!rst_src_n)    hold <= RST_VAL;
    else if (take_src) hold <= src_data;
  end

  always_ff @(posedge gclk_dst or negedge rst_dst_n) begin
    if (!rst_dst_n)    dst_data <= RST_VAL;
    else if (take_dst) dst_data <= hold;
  end

  always_ff @(posedge clk_src or negedge rst_src_n) begin
    if (!rst_src_n) begin
      req  <= 1'b0;
    end else if (take_src) begin
      req  <= 1'b1;
    end else if (req && ack_s) begin
      req  <= 1'b0;
    end
  end

  always_ff @(posedge clk_dst or negedge rst_dst_n) begin
    if (!rst_dst_n) begin
      ack      <= 1'b0;
      dst_load <= 1'b0;
    end else begin
      ack      <= req_s;
      dst_load <= take_dst;
    end
  end

endmodule
