VERSION 5.7 ;
MACRO fr272__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END fr272__inv_1
MACRO fr272__tap_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SITE unithd ;
END fr272__tap_1
END LIBRARY
