// sync_bus: a word from clk_src into clk_dst with a four-phase request/acknowledge
// handshake; req and ack cross through sync2. The word holds still from req's rise
// until ack returns, so it needs no synchroniser; a reset on either side ends the
// handshake cleanly.
// Clocks: clk_src, clk_dst. Resets: rst_src_n, rst_dst_n (hold, dst_data to RST_VAL).

module sync_bus #(
  parameter int WIDTH = 8,                // bits of the word
  parameter logic [WIDTH-1:0] RST_VAL = '0 // hold and dst_data after reset
) (
  input  logic             clk_src,       // source clock
  input  logic             rst_src_n,     // source reset, active low
  input  logic             src_send,      // send src_data; taken in a cycle with src_ready = 1
  input  logic [WIDTH-1:0] src_data,      // word to send (sampled when taken)
  output logic             src_ready,     // 1: idle, a send this cycle is taken
  input  logic             clk_dst,       // destination clock
  input  logic             rst_dst_n,     // destination reset, active low
  output logic [WIDTH-1:0] dst_data,      // last word received (RST_VAL after reset)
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

  always_ff @(posedge clk_src or negedge rst_src_n) begin
    if (!rst_src_n) begin
      hold <= RST_VAL;
      req  <= 1'b0;
    end else if (src_send && src_ready) begin
      hold <= src_data;
      req  <= 1'b1;
    end else if (req && ack_s) begin
      req  <= 1'b0;
    end
  end

  always_ff @(posedge clk_dst or negedge rst_dst_n) begin
    if (!rst_dst_n) begin
      ack      <= 1'b0;
      dst_data <= RST_VAL;
      dst_load <= 1'b0;
    end else begin
      ack      <= req_s;
      dst_load <= req_s && !ack;
      if (req_s && !ack)
        dst_data <= hold;
    end
  end

endmodule
