// Known summary of the reset test

module logic_known_reset;
    initial begin
        $display("summary: samples 9 unknown_outputs 4");
        $finish;
    end
endmodule
