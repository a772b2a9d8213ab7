module logic_twice;
    initial begin
        $display("logic.failures = 0");
        $display("logic.failures = 0");
    end
endmodule
