// Function-only bench of the rf4x4 netlists: the models carry no delays, so timing is out of its scope.
`timescale 1ns/10ps
module tb_rf4x4;
  localparam real T = 10.0;
  localparam WORDS = 4;

  reg CLK = 1'b0;
  reg WEN = 1'b1;
  reg [1:0] WA = 2'd0;
  reg [3:0] WD = 4'd0;
  reg [1:0] RA = 2'd0;
  wire [3:0] RD;

  // routed netlist's VDD and VSS left open: the models have no supply pins
  rf4x4 dut (.CLK(CLK), .WEN(WEN), .WA(WA), .WD(WD), .RA(RA), .RD(RD));

  always #(T / 2) CLK = ~CLK;

  initial begin
    #(100 * T);
    $fatal(1, "GLS TIMEOUT");
  end

  // REFERENCE MODEL
  reg [3:0] mem [0:WORDS-1];
  reg [3:0] pat [0:WORDS-1];
  integer seed, seed0, w, v, reads;
  reg fresh;

  // Inputs move a quarter period after CLK falls: zero-delay models race at the rising edge.
  task slot;
    begin
      @(negedge CLK);
      #(T / 4);
    end
  endtask

  // request in the low phase, WE open for the high phase after the rising edge
  task write_word(input [1:0] a, input [3:0] d, input wen);
    begin
      slot;
      WEN = wen;
      WA = a;
      WD = d;
      @(posedge CLK);
      if (!wen) mem[a] = d;
    end
  endtask

  task read_all(input [8*8-1:0] pass);
    begin
      for (w = 0; w < WORDS; w = w + 1) begin
        slot;
        WEN = 1'b1;
        RA = w;
        #(T / 8);
        reads = reads + 1;
        if (RD !== mem[w]) begin
          $display("MISMATCH word %0d: read %b, expected %b", w, RD, mem[w]);
          $fatal(1, "GLS FAIL in pass %0s, seed %0d", pass, seed0);
        end
      end
    end
  endtask

  // PASSES
  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed0 = seed;
    reads = 0;

    // four distinct patterns, so that a swapped or shared word line reads wrong
    for (w = 0; w < WORDS; w = w + 1) begin
      fresh = 1'b0;
      while (!fresh) begin
        pat[w] = $random(seed);
        fresh = 1'b1;
        for (v = 0; v < w; v = v + 1)
          if (pat[v] == pat[w]) fresh = 1'b0;
      end
    end

    // pass 1: patterns
    for (w = 0; w < WORDS; w = w + 1) write_word(w, pat[w], 1'b0);
    read_all("pattern");

    // pass 2: complements in reverse order, every stored bit flips
    for (w = WORDS - 1; w >= 0; w = w - 1) write_word(w, ~pat[w], 1'b0);
    read_all("invert");

    // pass 3: WEN high with new data at every address, nothing may change
    for (w = 0; w < WORDS; w = w + 1) write_word(w, pat[w], 1'b1);
    read_all("blocked");

    $display("GLS PASS rf4x4: %0d words x 4 bits, 3 passes, %0d reads, seed %0d", WORDS, reads, seed0);
    $finish;
  end
endmodule
