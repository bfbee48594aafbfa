# made up: only the SIZE line of icdr_tap_aon is read
MACRO icdr_tap_aon
  SIZE 0.920 BY 2.720 ;
END icdr_tap_aon
END LIBRARY
