* skarn_channel
.subckt skarn_channel inp inn outp outn clk rst_n en ready avdd avss dvdd dvss

* clock buffer, so that a slow pad edge cannot break the sequencer's hold
xclkbuf clkbuf clk dvdd dvss sg13g2_buf_4

xseq clkbuf rst_n en bias_en clamp ready dvdd dvss skarn_seq
xafe inp inn outp outn bias_en clamp avdd avss dvdd dvss skarn_afe

xwbias bias_en dvss cparasitic c=5f
xwclamp clamp dvss cparasitic c=5f
.ends skarn_channel
