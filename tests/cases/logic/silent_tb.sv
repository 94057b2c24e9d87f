// A bench that ends without its figure line
module silent_tb;
  initial $finish;
endmodule
