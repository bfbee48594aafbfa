MACRO icdr_nand2_1
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
END icdr_nand2_1
