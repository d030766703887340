# Test LEF giving only the size of srdr_and2_1.
MACRO srdr_and2_1
  CLASS CORE ;
  SIZE 5.76 BY 3.33 ;
END srdr_and2_1
