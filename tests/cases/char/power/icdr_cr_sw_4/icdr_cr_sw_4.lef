# made up: only the SIZE line of icdr_cr_sw_4 is read
MACRO icdr_cr_sw_4
  SIZE 5.520 BY 2.720 ;
END icdr_cr_sw_4
END LIBRARY
