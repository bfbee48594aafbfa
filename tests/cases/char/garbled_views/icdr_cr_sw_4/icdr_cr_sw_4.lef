# made up: icdr_cr_sw_4 with a SIZE line that lost its height
MACRO icdr_cr_sw_4
  SIZE 5.520 BY ;
END icdr_cr_sw_4
END LIBRARY
