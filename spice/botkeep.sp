* Botkeep macro: 16 words of 16 bits
.subckt botkeep clk ce we sleep a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vss

* CONTROL
xctrl clk ce we sleep pchb pch wclk wclkb rclk rclkb asleep vact vdd vss botkeep_ctrl

* DECODER
xdecoder pchb pch wclkb rclkb vact a0 a1 a2 a3
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vss botkeep_decoder

* ARRAY
* asleep turns off the array's rail headers, so the cells' rail falls in sleep
xarray
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ asleep vdd vss botkeep_array

* COLUMNS
xcolumn0  pchb pch wclk d0  bl0  blb0  rbl0  vact vdd vss botkeep_column
xcolumn1  pchb pch wclk d1  bl1  blb1  rbl1  vact vdd vss botkeep_column
xcolumn2  pchb pch wclk d2  bl2  blb2  rbl2  vact vdd vss botkeep_column
xcolumn3  pchb pch wclk d3  bl3  blb3  rbl3  vact vdd vss botkeep_column
xcolumn4  pchb pch wclk d4  bl4  blb4  rbl4  vact vdd vss botkeep_column
xcolumn5  pchb pch wclk d5  bl5  blb5  rbl5  vact vdd vss botkeep_column
xcolumn6  pchb pch wclk d6  bl6  blb6  rbl6  vact vdd vss botkeep_column
xcolumn7  pchb pch wclk d7  bl7  blb7  rbl7  vact vdd vss botkeep_column
xcolumn8  pchb pch wclk d8  bl8  blb8  rbl8  vact vdd vss botkeep_column
xcolumn9  pchb pch wclk d9  bl9  blb9  rbl9  vact vdd vss botkeep_column
xcolumn10 pchb pch wclk d10 bl10 blb10 rbl10 vact vdd vss botkeep_column
xcolumn11 pchb pch wclk d11 bl11 blb11 rbl11 vact vdd vss botkeep_column
xcolumn12 pchb pch wclk d12 bl12 blb12 rbl12 vact vdd vss botkeep_column
xcolumn13 pchb pch wclk d13 bl13 blb13 rbl13 vact vdd vss botkeep_column
xcolumn14 pchb pch wclk d14 bl14 blb14 rbl14 vact vdd vss botkeep_column
xcolumn15 pchb pch wclk d15 bl15 blb15 rbl15 vact vdd vss botkeep_column

* SENSE
xsense0  rbl0  rclk pch asleep vact q0  vdd vss botkeep_sense
xsense1  rbl1  rclk pch asleep vact q1  vdd vss botkeep_sense
xsense2  rbl2  rclk pch asleep vact q2  vdd vss botkeep_sense
xsense3  rbl3  rclk pch asleep vact q3  vdd vss botkeep_sense
xsense4  rbl4  rclk pch asleep vact q4  vdd vss botkeep_sense
xsense5  rbl5  rclk pch asleep vact q5  vdd vss botkeep_sense
xsense6  rbl6  rclk pch asleep vact q6  vdd vss botkeep_sense
xsense7  rbl7  rclk pch asleep vact q7  vdd vss botkeep_sense
xsense8  rbl8  rclk pch asleep vact q8  vdd vss botkeep_sense
xsense9  rbl9  rclk pch asleep vact q9  vdd vss botkeep_sense
xsense10 rbl10 rclk pch asleep vact q10 vdd vss botkeep_sense
xsense11 rbl11 rclk pch asleep vact q11 vdd vss botkeep_sense
xsense12 rbl12 rclk pch asleep vact q12 vdd vss botkeep_sense
xsense13 rbl13 rclk pch asleep vact q13 vdd vss botkeep_sense
xsense14 rbl14 rclk pch asleep vact q14 vdd vss botkeep_sense
xsense15 rbl15 rclk pch asleep vact q15 vdd vss botkeep_sense
.ends botkeep
