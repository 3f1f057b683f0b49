VERSION 5.7 ;
MACRO cell_a
END cell_a
MACRO cell_b
END cell_b
END LIBRARY
