// OpenSTA on grounded stages
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/logic.h"
#include "measure/measure.h"
#include "spef/spef.h"

namespace islet::qa {

// One net of a coupled SPEF with its coupling grounded: each node keeps its
// ground capacitance plus k times every coupling capacitor at that node, whichever
// net lists it, so Cg + 2k Cc between two aggressors. Resistors and connections
// are kept and the coupling is dropped. The comments say that `command` wrote
// the file. Throws Error naming the SPEF, net and node when a node would be
// negative, because ngspice takes a negative capacitor silently and OpenSTA
// refuses a negative reduction factor.
spef::Spef grounded_spef(const spef::Spef& coupled, const std::string& net, double k, const std::string& command);

// Ports of the stage netlist
inline const std::string kStageInput = "in_v";
inline const std::string kStageOutput = "out_v";

// Driver dv on net v into receiver rv, as OpenSTA links it with a grounded SPEF
struct StageNetlist {
  std::string design;                          // module name
  std::string driver;                          // cell of dv
  logic::ArcState arc;                         // input on kStageInput, side inputs tied to their values
  std::string receiver;                        // cell of rv
  std::string receiver_input, receiver_output;
  std::map<std::string, bool> receiver_sides;  // tied to their values
};

// Verilog of the stage. OpenSTA propagates the tied constants, so only the
// timing group whose when matches the side values times the arc; the default
// group of a cell with conditional arcs is disabled by the constants. Throws
// Error for a name that is not a Verilog identifier or a pin given twice.
std::string stage_verilog(const StageNetlist& stage, const std::string& command);

// Grounded SPEF of one mode, written as MODE.spef in the run folder
struct StaSpef {
  std::string mode;                 // quiet, in, anti or another word of letters, digits and _
  spef::Spef spef;
};

struct StaRun {
  std::vector<std::string> libraries;  // Liberty files, read in order
  std::string verilog;                 // stage netlist text
  std::string design;                  // its module
  std::vector<StaSpef> spefs;          // each read in turn in the same sta process
  std::vector<double> slews;           // s, set_input_transition on the input port
  std::string input_port = kStageInput;
  std::string driver_pin;              // dv/Y
  std::string receiver_pin;            // rv/A
  std::string script = "sta/qa_stage.tcl";
};

// Arrivals of one mode, slew and receiver-pin edge, from an input port arrival of 0
struct StaArrival {
  std::string mode;
  size_t slew = 0;                     // index into StaRun::slews
  measure::Edge edge = measure::Edge::Rise;
  double receiver = 0;                 // s, at the receiver pin
  double driver = 0;                   // s, at the driver output, the same edge
  int line = 0;                        // line of the log
};

struct StaResult {
  std::string log;
  std::vector<StaArrival> arrivals;    // by mode as run, then slew, then rise before fall
  double seconds = 0;                  // wall time of the sta process

  // Throws Error naming the log when the run holds no such arrival
  const StaArrival& at(const std::string& mode, size_t slew, measure::Edge edge) const;
};

// Write the netlist and SPEFs into `folder`, run sta once on the script and
// keep its whole output in folder/sta.log. OpenSTA uses its default delay
// calculator, dmp_ceff_elmore. Throws Error naming the log and line for any
// line that holds a warning or an error, and naming the log for a non-zero
// exit, a missing or garbled arrival line or a missing (mode, slew, edge);
// throws naming the file for a missing Liberty file or script, and when sta
// is not on PATH. A run returns every arrival or none.
StaResult run_sta(const StaRun& run, const std::string& folder);

}  // namespace islet::qa
