// Coupled ladder decks
#pragma once
#include <string>

#include "engine/engine.h"
#include "spef/spef.h"

namespace islet::wire {

// Which parts of a coupled net a ladder keeps
struct LadderMode {
  // false: the victim alone with its coupling capacitors tied to ground, and
  // the ports v_near v_far only
  bool aggressors = true;
  double ground_scale = 1;    // times every grounded capacitor of the victim
  double coupling_scale = 1;  // times every coupling capacitor; 0 removes them
  // times every victim coupling capacitor, placed from its aggressor node to
  // ground as the outer side of that aggressor (with the aggressors only)
  double outer_scale = 0;
};

// SPICE subcircuit of a coupled net's detailed SPEF with the ports
// v_near v_far a1_near a1_far a2_near a2_far, near being the driver pin of
// each net and far its first receiver pin. A coupling capacitor is placed once,
// whichever of its nets lists it, and a wire without resistors is one node.
// The victim alone has one grounded capacitor per node, ground_scale times its
// ground part plus coupling_scale times its coupling, and none where that sum
// is zero. Throws Error naming the SPEF, line and pin for a net or pin it
// lacks, the SPEF, node and both parts for a node whose sum is below zero, and
// for an outer_scale without the aggressors.
std::string ladder_subckt(const spef::Spef& spef, const std::string& name, const LadderMode& mode = {});

// Ideal ramp from 0 to vdd (10-90 time `slew`, seconds) on the victim's near
// end, aggressors held at 0 at their near ends, and `load` farads on each far end
engine::Job ramp_job(const spef::Spef& spef, const std::string& deck_dir, double vdd, double slew, double load,
                     double step);

// Far-end 50% delay of a ramp job's result, seconds
double far_end_delay(const engine::PointResult& result, double vdd);

}  // namespace islet::wire
