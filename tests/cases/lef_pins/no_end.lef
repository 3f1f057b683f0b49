VERSION 5.7 ;
MACRO cell_a
  SIZE 1 BY 5.04 ;
END cell_a
