`timescale 1ns / 1ps

// Bench-only model of the macro. A read of a bit fails (returns the wrong datum) when the sense
// nodes' differential at the code, with that cell's spread, is below its column's offset for the
// datum's sign, or when the code fails design review R7 (r7_fail = 1). The die (16 offsets, 256
// spreads) comes from one seed: same seed, same die.
module torsa_model #(
    parameter realtime T_ACC  = 4.0,
    parameter realtime T_HOLD = 0.2
) (
    input  logic        CLK,
    input  logic        CS,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [2:0]  TRIM,
    output logic [15:0] Q
);

  // ---- TABLE, per code
  real    dv_mean[8], dv_sigma[8], os_sigma[8], dv_worst20[8];
  bit     r7_fail[8];
  bit     table_ok;
  // ---- DIE: unit normal draws, scaled by the code's sigmas at each read
  real    z_os[16], z_cell[256];

  logic [15:0] mem[16];
  integer reads, bad_bits, unknown_inputs;

  initial begin
    table_ok = 1'b0;
    reads = 0;
    bad_bits = 0;
    unknown_inputs = 0;
    Q = 'x;
  end

  // Reads one table; returns 0 and says why on a garbled or incomplete one.
  function automatic bit load_table(input string fname);
    integer fd, n, code, mu, sg, os, w20, r7, next;
    string  line;
    bit     ok;
    byte    c0;
    ok = 1'b1;
    next = 0;
    fd = $fopen(fname, "r");
    if (fd == 0) begin
      $display("TABLE ERROR %s: cannot open", fname);
      table_ok = 1'b0;
      return 1'b0;
    end
    while (ok && !$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      // strip leading blanks; skip empty and comment lines
      while (line.len() > 0 && (line[0] == " " || line[0] == "\t"))
        line = line.substr(1, line.len() - 1);
      if (line.len() == 0) continue;
      c0 = line[0];
      if (c0 == "\n" || c0 == "\r" || c0 == "#") continue;
      n = $sscanf(line, "%d %d %d %d %d %d", code, mu, sg, os, w20, r7);
      // R7: a worst of twenty below 115 mV fails the code whatever else the model says
      if (n != 6 || code != next || sg < 0 || os < 0 || !(r7 == 0 || r7 == 1)
          || (w20 < 115000 && r7 == 0) || !line_is_numbers(line)) begin
        $display("TABLE ERROR %s: bad line for code %0d: %s", fname, next, line);
        ok = 1'b0;
      end else begin
        dv_mean[code]    = mu;
        dv_sigma[code]   = sg;
        os_sigma[code]   = os;
        dv_worst20[code] = w20;
        r7_fail[code]    = r7[0];
        next = next + 1;
        if (next > 8) begin
          $display("TABLE ERROR %s: more than 8 codes", fname);
          ok = 1'b0;
        end
      end
    end
    $fclose(fd);
    if (ok && next != 8) begin
      $display("TABLE ERROR %s: %0d codes, not 8", fname, next);
      ok = 1'b0;
    end
    table_ok = ok;
    return ok;
  endfunction

  // Six signed integers and nothing else on the line.
  function automatic bit line_is_numbers(input string line);
    integer i, fields;
    bit     in_field;
    byte    c;
    fields = 0;
    in_field = 1'b0;
    for (i = 0; i < line.len(); i++) begin
      c = line[i];
      if (c == " " || c == "\t" || c == "\n" || c == "\r") in_field = 1'b0;
      else if ((c >= "0" && c <= "9") || (c == "-" && !in_field)) begin
        if (!in_field) fields++;
        in_field = 1'b1;
      end else return 1'b0;
    end
    return fields == 6;
  endfunction

  function automatic void draw_die(input integer seed);
    integer s, i;
    s = seed;
    for (i = 0; i < 16; i++) z_os[i] = $dist_normal(s, 0, 1000000) / 1.0e6;
    for (i = 0; i < 256; i++) z_cell[i] = $dist_normal(s, 0, 1000000) / 1.0e6;
  endfunction

  // 1 when a read of this cell holding this datum at this code returns the wrong datum
  function automatic bit bit_fails(input integer code, input integer bit_idx, input bit datum);
    real dv, os;
    if (r7_fail[code]) return 1'b1;
    dv = dv_mean[code] + z_cell[bit_idx] * dv_sigma[code];
    os = z_os[bit_idx % 16] * os_sigma[code];
    return datum ? (dv < os) : (dv < -os);
  endfunction

  // How many of the march's 512 bit reads (every cell, both data) fail at this code.
  function automatic integer march_fails(input integer code);
    integer bit_idx, n;
    n = 0;
    for (bit_idx = 0; bit_idx < 256; bit_idx++) n += bit_fails(code, bit_idx, 1'b0) + bit_fails(code, bit_idx, 1'b1);
    return n;
  endfunction

  // ---- ACCESS
  logic [15:0] rd;
  integer b;
  always @(posedge CLK) begin
    if ($isunknown(CS) || (CS && ($isunknown(WE) || $isunknown(A) || (WE && $isunknown(D))
                                  || (!WE && $isunknown(TRIM))))) begin
      unknown_inputs++;
      Q <= #(T_HOLD) 'x;
    end else if (CS && WE) begin
      mem[A] <= D;
    end else if (CS) begin
      reads++;
      for (b = 0; b < 16; b++) begin
        rd[b] = mem[A][b];
        if (!table_ok || $isunknown(rd[b])) rd[b] = 1'bx;
        else if (bit_fails(TRIM, A * 16 + b, rd[b])) begin
          rd[b] = ~rd[b];
          bad_bits++;
        end
      end
      Q <= #(T_HOLD) 'x;
      Q <= #(T_ACC) rd;
    end
  end

endmodule
