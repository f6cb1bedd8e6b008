// Testbench that does not compile

module logic_broken;
    initial begin
        $display("summary: checks 1 failures 0")
    end
endmodule
