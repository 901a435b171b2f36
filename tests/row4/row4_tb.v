// Row4 testbench
`timescale 1ns / 1ps

module row4_tb;
  localparam real PERIOD = 10.0;
  localparam integer RANDOM_VECTORS = 2000;
  localparam integer SEED = 4242;
  localparam integer PROGRESS = 500;
  localparam integer MAX_CYCLES = 4096;

  // Latencies in cycles from the cycle a vector is applied
  localparam integer P0_LATENCY = 1;
  localparam integer P1_LATENCY = 2;
  localparam integer ROW_LATENCY = 4;

  reg CK = 1'b1;
  reg CK_N = 1'b0;
  reg [3:0] x = 4'b0;
  reg y0 = 1'b0, y1 = 1'b0, y2 = 1'b0;
  wire p0, p1, y2_out;
  wire [3:0] s2, c2, x_out;

  row4 dut (
      .CK(CK), .CK_N(CK_N), .x(x), .y0(y0), .y1(y1), .y2(y2),
      .p0(p0), .p1(p1), .s2(s2), .c2(c2), .x_out(x_out), .y2_out(y2_out)
  );

  // Applied vectors and stated expectations, by cycle
  reg [3:0] vector_x [0:MAX_CYCLES-1];
  reg [2:0] vector_y [0:MAX_CYCLES-1];
  reg vector_bad [0:MAX_CYCLES-1];
  reg seen_p0 [0:MAX_CYCLES-1];
  reg seen_p1 [0:MAX_CYCLES-1];
  reg expected_valid [0:MAX_CYCLES-1];
  reg [14:0] expected [0:MAX_CYCLES-1];
  reg expected_bad [0:MAX_CYCLES-1];
  integer vectors = 0;
  integer hand_vectors = 0;
  integer hand_lines = 0;

  integer vectors_passed = 0, vectors_failed = 0;
  integer hand_passed = 0, hand_failed = 0;
  integer pin_cycles = 0, pin_failed = 0;
  integer messages = 0;
  integer seed = SEED;

  // Read a binary field of an exact width, or return -1
  function automatic integer binary(input string text, input integer width);
    integer i;
    binary = 0;
    if (text.len() != width) return -1;
    for (i = 0; i < width; i = i + 1) begin
      if (text[i] == "0") binary = binary * 2;
      else if (text[i] == "1") binary = binary * 2 + 1;
      else return -1;
    end
  endfunction

  // Read the stated vector file
  task automatic read_hand(input string path);
    integer file, line_number, count, cycle;
    string line, keyword, f0, f1, f2, f3, f4, f5, extra;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "row4: cannot open %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number = line_number + 1;
      keyword = "";
      count = $sscanf(line, "%s", keyword);
      if (count <= 0 || keyword.len() == 0 || keyword[0] == "#") continue;
      if (keyword == "vector") begin
        count = $sscanf(line, "%s %d %s %s %s %s %s", keyword, cycle, f0, f1, f2, f3, extra);
        if (count != 6) $fatal(1, "row4: %s line %0d: a vector line takes a cycle and 4 fields", path, line_number);
        if (cycle != hand_vectors) $fatal(1, "row4: %s line %0d: vector for cycle %0d, expected cycle %0d", path, line_number, cycle, hand_vectors);
        if (binary(f0, 4) < 0 || binary(f1, 1) < 0 || binary(f2, 1) < 0 || binary(f3, 1) < 0)
          $fatal(1, "row4: %s line %0d: fields must be binary of widths 4, 1, 1, 1", path, line_number);
        vector_x[cycle] = 4'(binary(f0, 4));
        vector_y[cycle] = {binary(f1, 1) == 1, binary(f2, 1) == 1, binary(f3, 1) == 1};
        hand_vectors = hand_vectors + 1;
      end else if (keyword == "expect") begin
        count = $sscanf(line, "%s %d %s %s %s %s %s %s %s", keyword, cycle, f0, f1, f2, f3, f4, f5, extra);
        if (count != 8) $fatal(1, "row4: %s line %0d: an expect line takes a cycle and 6 fields", path, line_number);
        if (cycle < 0 || cycle >= MAX_CYCLES || expected_valid[cycle] === 1'b1)
          $fatal(1, "row4: %s line %0d: cycle %0d is out of range or given twice", path, line_number, cycle);
        if (binary(f0, 1) < 0 || binary(f1, 1) < 0 || binary(f2, 4) < 0 ||
            binary(f3, 4) < 0 || binary(f4, 4) < 0 || binary(f5, 1) < 0)
          $fatal(1, "row4: %s line %0d: fields must be binary of widths 1, 1, 4, 4, 4, 1", path, line_number);
        expected[cycle] = {binary(f0, 1) == 1, binary(f1, 1) == 1, 4'(binary(f2, 4)),
                           4'(binary(f3, 4)), 4'(binary(f4, 4)), binary(f5, 1) == 1};
        expected_valid[cycle] = 1'b1;
        hand_lines = hand_lines + 1;
      end else begin
        $fatal(1, "row4: %s line %0d: unknown entry '%s'", path, line_number, keyword);
      end
    end
    $fclose(file);
    if (hand_vectors < 3 || hand_lines == 0)
      $fatal(1, "row4: %s holds %0d vectors and %0d expect lines; it needs 3 and 1 at least", path, hand_vectors, hand_lines);
  endtask

  // Reference row from the adder equations
  function automatic [14:0] reference(input [3:0] a, input [2:0] y);
    reg [4:0] pp0;
    reg [3:0] pp1, pp2, s1, c1, sum, carry;
    reg [4:0] s1_ext;
    integer i;
    pp0 = {1'b0, a & {4{y[0]}}};
    pp1 = a & {4{y[1]}};
    pp2 = a & {4{y[2]}};
    for (i = 0; i < 4; i = i + 1) begin
      s1[i] = pp0[i+1] ^ pp1[i];
      c1[i] = pp0[i+1] & pp1[i];
    end
    s1_ext = {1'b0, s1};
    for (i = 0; i < 4; i = i + 1) begin
      sum[i] = s1_ext[i+1] ^ c1[i] ^ pp2[i];
      carry[i] = (s1_ext[i+1] & c1[i]) | (s1_ext[i+1] & pp2[i]) | (c1[i] & pp2[i]);
    end
    reference = {pp0[0], s1[0], sum, carry, a, y[2]};
  endfunction

  function automatic string fields(input [14:0] value);
    fields = $sformatf("p0 %b p1 %b %s", value[14], value[13], row_fields(value));
  endfunction

  function automatic string row_fields(input [14:0] value);
    row_fields = $sformatf("s2 %b c2 %b x_out %b y2_out %b", value[12:9], value[8:5], value[4:1], value[0]);
  endfunction

  task automatic complain(input string text);
    messages = messages + 1;
    if (messages <= 20) $display("row4: MISMATCH %s", text);
    if (messages == 20) $display("row4: further mismatches are counted but not printed");
  endtask

  // Compare every output with the vector that reaches it in this cycle
  task automatic sample(input integer cycle, input string when);
    reg [14:0] seen, want;
    integer vector;
    seen = {p0, p1, s2, c2, x_out, y2_out};

    vector = cycle - P0_LATENCY;
    if (vector >= 0 && vector < vectors) begin
      want = reference(vector_x[vector], vector_y[vector]);
      if (p0 !== want[14]) begin
        vector_bad[vector] = 1'b1;
        complain($sformatf("cycle %0d %s: p0 %b, vector %0d wants %b", cycle, when, p0, vector, want[14]));
      end
      seen_p0[vector] = p0;
    end

    vector = cycle - P1_LATENCY;
    if (vector >= 0 && vector < vectors) begin
      want = reference(vector_x[vector], vector_y[vector]);
      if (p1 !== want[13]) begin
        vector_bad[vector] = 1'b1;
        complain($sformatf("cycle %0d %s: p1 %b, vector %0d wants %b", cycle, when, p1, vector, want[13]));
      end
      seen_p1[vector] = p1;
    end

    vector = cycle - ROW_LATENCY;
    if (vector >= 0 && vector < vectors) begin
      want = reference(vector_x[vector], vector_y[vector]);
      if (seen[12:0] !== want[12:0]) begin
        vector_bad[vector] = 1'b1;
        complain($sformatf("cycle %0d %s: %s, vector %0d wants %s", cycle, when, row_fields(seen), vector, row_fields(want)));
      end
      if (when == "late") check_product(vector);
    end

    if (expected_valid[cycle] === 1'b1 && seen !== expected[cycle]) begin
      expected_bad[cycle] = 1'b1;
      complain($sformatf("cycle %0d %s: %s, the stated vector file wants %s", cycle, when, fields(seen), fields(expected[cycle])));
    end
  endtask

  // Check the product identity once a vector's last outputs are in
  task automatic check_product(input integer vector);
    integer product, want, i;
    want = vector_x[vector] * vector_y[vector];
    product = seen_p0[vector] + 2 * seen_p1[vector];
    for (i = 0; i < 4; i = i + 1)
      product = product + 4 * (1 << i) * (s2[i] + 2 * c2[i]);
    // Icarus 13 returns 1 from $isunknown on some fully known concatenations,
    // so an XOR reduction stands in
    if ((^{seen_p0[vector], seen_p1[vector], s2, c2}) === 1'bx || product != want) begin
      vector_bad[vector] = 1'b1;
      complain($sformatf("vector %0d: %0d * %0d gives %0d from the outputs", vector, vector_x[vector], vector_y[vector], product));
    end
    if (vector_bad[vector] === 1'b1) vectors_failed = vectors_failed + 1;
    else vectors_passed = vectors_passed + 1;
    if ((vectors_passed + vectors_failed) % PROGRESS == 0)
      $display("row4: %0d of %0d vectors checked, %0d failed", vectors_passed + vectors_failed, vectors, vectors_failed);
  endtask

  // Check that each XOR sees true complements while it evaluates
  task automatic complements(input integer cycle);
    reg [5:0] bad;
    bad[0] = dut.ha2_s3_xor.A_N !== ~dut.ha2_s3_xor.A || dut.ha2_s3_xor.B_N !== ~dut.ha2_s3_xor.B;
    bad[1] = dut.ha3_s3_xor.A_N !== ~dut.ha3_s3_xor.A || dut.ha3_s3_xor.B_N !== ~dut.ha3_s3_xor.B;
    bad[2] = dut.fa2_s5_xor.A_N !== ~dut.fa2_s5_xor.A || dut.fa2_s5_xor.B_N !== ~dut.fa2_s5_xor.B;
    bad[3] = dut.fa3_s5_xor.A_N !== ~dut.fa3_s5_xor.A || dut.fa3_s5_xor.B_N !== ~dut.fa3_s5_xor.B;
    bad[4] = dut.fa2_s7_xor.A_N !== ~dut.fa2_s7_xor.A || dut.fa2_s7_xor.B_N !== ~dut.fa2_s7_xor.B;
    bad[5] = dut.fa3_s7_xor.A_N !== ~dut.fa3_s7_xor.A || dut.fa3_s7_xor.B_N !== ~dut.fa3_s7_xor.B;
    pin_cycles = pin_cycles + 1;
    if (bad != 0) begin
      pin_failed = pin_failed + 1;
      complain($sformatf("cycle %0d: XOR complement inputs wrong (ha2_s3, ha3_s3, fa2_s5, fa3_s5, fa2_s7, fa3_s7 = %b)",
                         cycle, {bad[0], bad[1], bad[2], bad[3], bad[4], bad[5]}));
    end
  endtask

  // Clocks
  always #(PERIOD / 2) begin
    CK = ~CK;
    CK_N = ~CK_N;
  end

  initial begin : run
    string hand_path;
    integer cycle, i, total, passed, failed;
    reg [31:0] draw;

    if (!$value$plusargs("hand=%s", hand_path)) hand_path = "tests/cases/row4_hand.txt";
    for (i = 0; i < MAX_CYCLES; i = i + 1) begin
      vector_bad[i] = 1'b0;
      expected_valid[i] = 1'b0;
      expected_bad[i] = 1'b0;
    end
    read_hand(hand_path);
    $display("row4: %0d stated vectors and %0d expect lines from %s", hand_vectors, hand_lines, hand_path);

    // Draw the random vectors after the hand ones
    vectors = hand_vectors + RANDOM_VECTORS;
    if (vectors + ROW_LATENCY + 1 > MAX_CYCLES) $fatal(1, "row4: %0d vectors do not fit %0d cycles", vectors, MAX_CYCLES);
    for (i = hand_vectors; i < vectors; i = i + 1) begin
      draw = $urandom(seed);
      vector_x[i] = draw[3:0];
      vector_y[i] = draw[6:4];
    end
    $display("row4: %0d random vectors from seed %0d, period %0.1f ns", RANDOM_VECTORS, SEED, PERIOD);

    // Apply each vector a quarter period after CK rises, while stage 1 holds
    for (cycle = 0; cycle < vectors + ROW_LATENCY + 1; cycle = cycle + 1) begin
      #(PERIOD / 4);
      if (cycle < vectors) {x, y2, y1, y0} = {vector_x[cycle], vector_y[cycle]};
      else {x, y2, y1, y0} = 7'b0;
      #(PERIOD / 4 + 1.0);
      sample(cycle, "early");
      #(PERIOD / 2 - 1.5);
      sample(cycle, "late");
      if (cycle >= ROW_LATENCY) complements(cycle);
      #(0.5);
    end

    // Every vector and every hand line must have been checked
    if (vectors_passed + vectors_failed != vectors) begin
      $display("row4: only %0d of %0d vectors were checked", vectors_passed + vectors_failed, vectors);
      vectors_failed = vectors - vectors_passed;
    end
    for (i = 0; i < MAX_CYCLES; i = i + 1)
      if (expected_valid[i] === 1'b1) begin
        if (i > cycle - 1) begin
          $display("row4: the expect line for cycle %0d was never checked", i);
          hand_failed = hand_failed + 1;
        end else if (expected_bad[i] === 1'b1) hand_failed = hand_failed + 1;
        else hand_passed = hand_passed + 1;
      end

    $display("row4: vectors: %0d passed, %0d failed", vectors_passed, vectors_failed);
    $display("row4: stated cycles: %0d passed, %0d failed", hand_passed, hand_failed);
    $display("row4: XOR complement cycles: %0d passed, %0d failed", pin_cycles - pin_failed, pin_failed);
    passed = vectors_passed + hand_passed + pin_cycles - pin_failed;
    failed = vectors_failed + hand_failed + pin_failed;
    $display("row4: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "row4: %0d checks failed", failed);
    $finish;
  end
endmodule
