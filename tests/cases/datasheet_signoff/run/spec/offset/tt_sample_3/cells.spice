* The cells of bench offset
* quad, extracted by Magic
