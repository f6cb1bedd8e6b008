// Testbench that stops before its summary

module logic_ends_early;
    initial begin
        $display("offsets across the trim range");
        $finish;
    end
endmodule
