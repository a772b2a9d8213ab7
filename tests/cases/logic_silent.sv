module logic_silent;
    initial $display("no figure");
endmodule
