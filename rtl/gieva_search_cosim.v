// One input and one output vector for d_cosim, which lists vector bits from the MSB down

`timescale 1ns / 1ps

module gieva_search_cosim (
  input  wire [6:0]  in,
  output wire [12:0] out
);

  gieva_search search (
    .clk   (in[0]),
    .pd    (in[1]),
    .cmp   (in[6:2]),
    .s     (out[3:0]),
    .t     (out[6:4]),
    .r     (out[8:7]),
    .pkrst (out[9]),
    .fast  (out[10]),
    .lock  (out[11]),
    .wide  (out[12])
  );

endmodule
