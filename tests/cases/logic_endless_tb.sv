// Stand-in testbench that never finishes
module swath_seq_tb;
    logic tick = 1'b0;
    always #1 tick = ~tick;
endmodule
