* The cells of bench ac
* quad, extracted by Magic
* bias
