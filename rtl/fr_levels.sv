// funnel-rail throttle levels

// Throttle levels 0 to 14 are the codes 1, 2, 3, 4, 6, 8, 10, 12, 14, 16, 20,
// 24, 32, 48 and 63. The light-load level of each ratio is the floor of its
// throttle and the strongest level its ceiling, and a climb from the floor
// goes straight to the rated level. The light-load levels aim at a packet
// under 5 pC at 5 uA, and the rated levels at 18 to 25 pC at 100 uA at tt.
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
