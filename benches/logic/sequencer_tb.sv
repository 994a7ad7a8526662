`timescale 1ps / 1ps

module sequencer_tb;

  localparam int WORDS = 16;
  localparam int ACCESSES = 10000;
  localparam int RESET_EVERY = 200;
  localparam int MESSAGES = 20;

  logic        clk;
  logic        rst_n;
  logic        req;
  logic        wr;
  logic [ 3:0] a;
  logic [15:0] d;
  logic [15:0] q;
  logic        en;
  logic        wle;
  logic        pre_n;
  logic        we;
  logic        se;

  sequencer dut (.*);
  cahrel macro (.*);

  // 400 MHz
  initial clk = 1'b0;
  always #1250 clk = ~clk;

  // xorshift32, so that a seed gives the same run in any simulator
  int unsigned state;

  function automatic int unsigned next_random();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  function automatic int unsigned below(int unsigned limit);
    return next_random() % limit;
  endfunction

  // expected access, where clock counts the edges since the one that took
  // the request and is -1 in standby
  int          clock;
  logic        access_write;
  logic [ 3:0] access_address;
  logic [15:0] access_data;

  // words as last written
  logic [15:0] written[WORDS];
  bit          known[WORDS];

  int failures;
  int accesses;
  int reads;
  int writes;
  int reads_skipped;
  int ignored;
  int resets;

  task automatic fail(string message);
    failures++;
    if (failures <= MESSAGES) $display("mismatch at %0d ns: %s", $time / 1000, message);
  endtask

  // reference of the access table
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clock <= -1;
    end else if (req && (clock < 0 || clock == 7)) begin
      clock          <= 0;
      access_write   <= wr;
      access_address <= a;
      access_data    <= d;
      accesses++;
    end else begin
      if (req) ignored++;
      clock <= (clock >= 0 && clock < 7) ? clock + 1 : -1;
    end
  end

  function automatic logic [4:0] expected_outputs(int k, logic write);
    logic en_x, pre_n_x, wle_x, we_x, se_x;
    en_x    = k >= 0 && k <= 3;
    pre_n_x = en_x;
    wle_x   = k == 1 || k == 2;
    we_x    = wle_x && write;
    se_x    = (k == 2 || k == 3) && !write;
    return {en_x, pre_n_x, wle_x, we_x, se_x};
  endfunction

  // checks, half a clock after each edge
  always @(negedge clk) begin
    logic [4:0] expected;
    string kind;
    expected = expected_outputs(clock, access_write);
    kind = access_write ? "write" : "read";
    if ({en, pre_n, wle, we, se} !== expected)
      fail($sformatf("clock %0d of a %s: en pre_n wle we se = %b, expected %b", clock, kind,
                     {en, pre_n, wle, we, se}, expected));

    if (clock == 4 && access_write) begin
      written[access_address] = access_data;
      known[access_address]   = 1'b1;
      writes++;
    end

    if (clock == 4 && !access_write) begin
      if (!known[access_address]) begin
        reads_skipped++;
      end else begin
        // A word that the macro reads as x shows up here as zero, since the
        // simulator has two states. Every word is written before the random
        // phase to keep that case out.
        reads++;
        if (q !== written[access_address])
          fail($sformatf("word %0d reads %h, written %h", access_address, q, written[access_address]));
      end
    end
  end

  // host: drives req, wr, a and d half a clock before the edge
  task automatic request(logic write, logic [3:0] address, logic [15:0] data);
    req = 1'b1;
    wr  = write;
    a   = address;
    d   = data;
  endtask

  task automatic random_request();
    request(1'(below(2)), 4'(below(WORDS)), 16'(next_random()));
  endtask

  // a request in clocks 0 to 6 must be ignored. The macro takes a and d
  // from the request until en falls, so they change only from clock 4 on.
  task automatic busy_request();
    req = 1'b1;
    wr  = 1'(below(2));
    if (clock >= 4) begin
      a = 4'(below(WORDS));
      d = 16'(next_random());
    end
  endtask

  // reset at a random time in the next clock, held for one to three clocks
  // and released half a clock before an edge. The time skips the edge
  // itself to avoid a race between reset and clock.
  task automatic reset_access();
    int unsigned delay;
    req = 1'b0;
    delay = 1 + below(2498);
    if (delay >= 1250) delay++;
    #(delay);

    // a write cut off before its negedge check may or may not be in the macro
    if (clock >= 0 && clock <= 4 && access_write) known[access_address] = 1'b0;
    rst_n = 1'b0;
    #1;
    if ({en, pre_n, wle, we, se} !== 5'b0) fail($sformatf("outputs %b in reset", {en, pre_n, wle, we, se}));
    @(negedge clk);
    repeat (below(3)) @(negedge clk);
    rst_n = 1'b1;
    resets++;
  endtask

  initial begin
    int unsigned seed;
    int started;
    int gap;
    int reset_at;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    state = seed == 0 ? 32'h1 : seed;
    {failures, accesses, reads, writes, reads_skipped, ignored, resets} = '0;
    for (int word = 0; word < WORDS; word++) known[word] = 1'b0;
    {req, wr, a, d} = '0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // every word once, back to back
    for (int word = 0; word < WORDS; word++) begin
      request(1'b1, 4'(word), 16'(next_random()));
      @(negedge clk);
      req = 1'b0;
      while (clock != 7) @(negedge clk);
    end
    req = 1'b0;
    @(negedge clk);

    // random phase
    started = 0;
    gap = 0;
    reset_at = -1;
    while (started < ACCESSES) begin
      if (clock >= 0 && clock == reset_at) begin
        reset_access();
        reset_at = -1;
        gap = 0;
        random_request();
        started++;
      end else if (clock < 0 && gap > 0) begin
        req = 1'b0;
        gap--;
      end else if (clock < 0 || clock == 7) begin
        // back to back in about a third of the accesses
        if (clock == 7 && below(3) != 0) begin
          req = 1'b0;
          gap = below(3);
        end else begin
          random_request();
          started++;
          reset_at = (started % RESET_EVERY == 0) ? below(8) : -1;
        end
      end else if (below(4) == 0) begin
        busy_request();
      end else begin
        req = 1'b0;
      end
      @(negedge clk);
    end
    req = 1'b0;
    repeat (12) @(negedge clk);

    $display("accesses = %0d", accesses);
    $display("reads = %0d", reads);
    $display("writes = %0d", writes);
    $display("reads_skipped = %0d", reads_skipped);
    $display("ignored_requests = %0d", ignored);
    $display("resets = %0d", resets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
