// A made-up pad model with two driving modes, in the form of the kit's gpiov2 model
module nokit_pad (PAD, OUT, OE_N, DM);
inout PAD;
input OUT, OE_N;
input [2:0] DM;
wire [2:0] dm_final = DM;
wire pad_tristate = OE_N === 1 || dm_final === 3'b000 || dm_final === 3'b001;
bufif1 (pull1, strong0) #0 dm2 (PAD, OUT, pad_tristate===0 && dm_final===3'b010);
bufif1 (strong1, highz0) #0 dm5 (PAD, OUT, pad_tristate===0 && dm_final===3'b101);
wire disable_inp_buff = dm_final===3'b000;
endmodule
