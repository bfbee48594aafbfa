MACRO icdr_inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END icdr_inv_1
