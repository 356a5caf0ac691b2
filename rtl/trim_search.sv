module trim_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        clk_en,
    output logic        cs,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic [2:0]  trim,
    input  logic [15:0] q,
    output logic [2:0]  code,
    output logic        done,
    output logic        fail
);

  localparam logic [1:0] IDLE = 2'd0, MARCH = 2'd1, DRAIN = 2'd2, JUDGE = 2'd3;

  // ---- RESET: asserted at once, released on the clock
  logic rst_s1, rst_sn;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sn, rst_s1} <= 2'b00;
    else        {rst_sn, rst_s1} <= {rst_s1, 1'b1};

  logic [1:0] st;
  logic [1:0] ph;        // 0 write checkerboard, 1 read it, 2 write inverse, 3 read it
  logic [3:0] adr;
  logic [2:0] trial;
  logic [1:0] wait_n;
  logic       start_s1, start_s2, start_q, err;
  // a read's expectation walks with it: issued, taken by the macro, its Q in q_r
  logic [2:0] rd_v, rd_x;
  logic [15:0] q_r;

  // start may come from a tester channel with no timing to clk
  wire go = start_s2 & ~start_q;
  wire pass = ~err;

  // ---- Q: taken straight into flip-flops, compared in the next cycle
  always_ff @(posedge clk or negedge rst_sn)
    if (!rst_sn) q_r <= '0;
    else         q_r <= q;

  always_ff @(posedge clk or negedge rst_sn)
    if (!rst_sn) begin
      rd_v <= '0;
      rd_x <= '0;
      err  <= 1'b0;
    end else begin
      rd_v <= {rd_v[1:0], st == MARCH && ph[0]};
      rd_x <= {rd_x[1:0], adr[0] ^ ph[1]};
      if (st == JUDGE)
        err <= 1'b0;
      else if (rd_v[2] && q_r != (rd_x[2] ? 16'h5555 : 16'haaaa))
        err <= 1'b1;
    end

  // ---- SEARCH
  always_ff @(posedge clk or negedge rst_sn)
    if (!rst_sn) begin
      st      <= IDLE;
      ph      <= '0;
      adr     <= '0;
      trial   <= '0;
      wait_n  <= '0;
      start_s1 <= 1'b0;
      start_s2 <= 1'b0;
      start_q <= 1'b0;
      clk_en  <= 1'b0;
      cs      <= 1'b0;
      we      <= 1'b0;
      a       <= '0;
      d       <= '0;
      // slowest sense-enable until a search has run
      trim    <= 3'd7;
      code    <= 3'd7;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else begin
      {start_q, start_s2, start_s1} <= {start_s2, start_s1, start};
      case (st)
        IDLE:
          if (go) begin
            st     <= MARCH;
            ph     <= '0;
            adr    <= '0;
            trial  <= '0;
            trim   <= '0;
            clk_en <= 1'b1;
            done   <= 1'b0;
            fail   <= 1'b0;
          end
        MARCH: begin
          cs  <= 1'b1;
          we  <= ~ph[0];
          a   <= adr;
          d   <= (adr[0] ^ ph[1]) ? 16'h5555 : 16'haaaa;
          adr <= adr + 4'd1;
          if (adr == 4'd15) begin
            ph <= ph + 2'd1;
            if (ph == 2'd3) begin
              st     <= DRAIN;
              wait_n <= '0;
            end
          end
        end
        // the last read's compare lands three edges after it is issued
        DRAIN: begin
          cs     <= 1'b0;
          we     <= 1'b0;
          wait_n <= wait_n + 2'd1;
          if (wait_n == 2'd2) st <= JUDGE;
        end
        default: begin
          if (pass || trial == 3'd7) begin
            st     <= IDLE;
            clk_en <= 1'b0;
            done   <= 1'b1;
            if (pass && trial != 3'd7) begin
              code <= trial + 3'd1;
              trim <= trial + 3'd1;
            end else begin
              code <= 3'd7;
              trim <= 3'd7;
              fail <= 1'b1;
            end
          end else begin
            st    <= MARCH;
            ph    <= '0;
            adr   <= '0;
            trial <= trial + 3'd1;
            trim  <= trial + 3'd1;
          end
        end
      endcase
    end

endmodule
