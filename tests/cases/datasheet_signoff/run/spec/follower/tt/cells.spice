* The cells of bench follower
* bias
* follower
