* The cells of bench thd
* quad, extracted by Magic
* bias
