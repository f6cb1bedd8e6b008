// Known summary of the testbench

module logic_known_checks;
    initial begin
        $display("FAIL known case: two checks fail");
        $display("summary: checks 7 failures 2");
        $finish;
    end
endmodule
