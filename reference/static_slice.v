// Static reference of the demonstrator's four-by-four carry-save datapath, for area mapping with the kit's
// cells. Stage k forms X & Y[k - 1] and adds it in one full adder a column to the pair it receives, which
// is S_IN and C_IN in stage 1 and, from stage 2 on, the previous sum one column up and the previous carry
// of the same column, with a zero on A of the top column. Bit 0 of each stage's sum is a product bit.
module static_slice #(
  parameter WIDTH = 4,
  parameter DEPTH = 4
) (
  input  [WIDTH - 1:0] X,
  input  [DEPTH - 1:0] Y,
  input  [WIDTH - 1:0] S_IN,
  input  [WIDTH - 1:0] C_IN,
  output [DEPTH - 1:0] P,
  output [WIDTH - 1:0] S_OUT,
  output [WIDTH - 1:0] C_OUT
);

  // bit k * WIDTH + i is column i of stage k + 1
  wire [WIDTH * DEPTH - 1:0] product, a, b, sum, carry;

  genvar stage, column;
  generate
    for (stage = 0; stage < DEPTH; stage = stage + 1) begin : stage_row
      for (column = 0; column < WIDTH; column = column + 1) begin : adder

        // adder inputs
        if (stage == 0) begin : first
          assign a[column] = S_IN[column];
          assign b[column] = C_IN[column];
        end else if (column == WIDTH - 1) begin : top
          assign a[stage * WIDTH + column] = 1'b0;
          assign b[stage * WIDTH + column] = carry[(stage - 1) * WIDTH + column];
        end else begin : inner
          assign a[stage * WIDTH + column] = sum[(stage - 1) * WIDTH + column + 1];
          assign b[stage * WIDTH + column] = carry[(stage - 1) * WIDTH + column];
        end

        // partial product and full adder
        assign product[stage * WIDTH + column] = X[column] & Y[stage];
        assign sum[stage * WIDTH + column] =
          product[stage * WIDTH + column] ^ a[stage * WIDTH + column] ^ b[stage * WIDTH + column];
        assign carry[stage * WIDTH + column] =
          product[stage * WIDTH + column] & a[stage * WIDTH + column] |
          product[stage * WIDTH + column] & b[stage * WIDTH + column] |
          a[stage * WIDTH + column] & b[stage * WIDTH + column];
      end

      assign P[stage] = sum[stage * WIDTH];
    end
  endgenerate

  assign S_OUT = sum[(DEPTH - 1) * WIDTH +: WIDTH];
  assign C_OUT = carry[(DEPTH - 1) * WIDTH +: WIDTH];

endmodule


// One carry-save bit of the array: the partial product X & Y and a full adder with A and B.
module full_adder_bit (
  input  X,
  input  Y,
  input  A,
  input  B,
  output S,
  output CO
);

  wire product = X & Y;

  assign S = product ^ A ^ B;
  assign CO = product & A | product & B | A & B;

endmodule
