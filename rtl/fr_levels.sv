// funnel-rail throttle levels

// Throttle levels 0 to 14 are the codes 1, 2, 3, 4, 6, 8, 10, 12, 14, 16, 20,
// 24, 32, 48 and 63. The light-load level of each ratio is the floor of its
// throttle and the strongest level its ceiling. On 1/4, 1/3 and 1/2 the
// second fired period of a burst below the rated level jumps to it, and 2/3
// climbs one level at a time, so its rated level only marks a rated phase
// for the load sweep. The rated levels aim at 18 to 25 pC at 100 uA
// at tt, and the light-load levels at a packet that crosses the hysteresis
// band in two phases at ss, which takes it past 5 pC at ff.
package fr_levels;

  localparam int RATED_QUARTER = 12;
  localparam int RATED_THIRD = 11;
  localparam int RATED_HALF = 7;
  localparam int RATED_TWO_THIRDS = 9;

  localparam int LIGHT_QUARTER = 3;
  localparam int LIGHT_THIRD = 3;
  localparam int LIGHT_HALF = 2;
  localparam int LIGHT_TWO_THIRDS = 3;

  localparam int STRONGEST_QUARTER = 14;
  localparam int STRONGEST_THIRD = 14;
  localparam int STRONGEST_HALF = 14;
  localparam int STRONGEST_TWO_THIRDS = 14;

endpackage
