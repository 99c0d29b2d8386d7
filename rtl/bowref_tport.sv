// -----------------------------------------------------------------------------
// bowref_tport.sv  serial test port: shift register and control latch
// -----------------------------------------------------------------------------
module bowref_tport (
    input  logic       TCK,
    input  logic       TDI,
    input  logic       TLAT,
    input  logic       RSTN_L,
    output logic [7:0] C
);

    logic [7:0] shift;

    // shift, MSB first
    always_ff @(posedge TCK or negedge RSTN_L)
        if (!RSTN_L) shift <= 8'h00;
        else         shift <= {shift[6:0], TDI};

    // control latch: OVR, SEL[1:0], TT[4:0]
    always_ff @(posedge TLAT or negedge RSTN_L)
        if (!RSTN_L) C <= 8'h00;
        else         C <= shift;

endmodule
