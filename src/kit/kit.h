// Kit import
#pragma once
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "wire/layers.h"

namespace islet::kit {

// Liberty index of a delay table: input_net_transition by total_output_net_capacitance
struct TableIndex {
  std::string template_name;
  std::vector<double> slew;  // index_1, library time unit
  std::vector<double> load;  // index_2, library capacitance unit
};

// Conventions of one corner, read from the shipped Liberty header
struct Conventions {
  std::string corner;                 // TT, FF or SS
  std::vector<std::string> sources;   // headers read, one per flavour
  double nom_voltage = 0;             // V
  double nom_temperature = 0;         // C
  double nom_process = 0;
  std::string operating_conditions;   // e.g. PVT_0P7V_25C
  double input_threshold_pct_rise = 0, input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0, output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0, slew_upper_threshold_pct_rise = 0;
  double slew_lower_threshold_pct_fall = 0, slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 0;
  // unit strings as the header writes them, and their scale in SI
  std::string time_unit;              // "1ps"
  std::string capacitive_load_unit;   // "1,ff"
  std::string voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit;
  double time_scale = 0;              // s per unit, 1e-12
  double capacitance_scale = 0;       // F per unit, 1e-15
  double current_scale = 0;           // A per unit
  double leakage_power_scale = 0;     // W per unit
  double resistance_scale = 0;        // ohm per unit
};

// One cell of one flavour
struct CellRecord {
  std::string name;                   // INVx1_ASAP7_75t_R
  std::string base;                   // INVx1
  std::string flavour;                // R, L or SL
  double area = 0;                    // um2, from the LEF SIZE
  std::vector<std::string> ports;     // subckt port order of the .sp, supplies included
  std::vector<std::string> inputs;    // signal inputs, in port order
  std::vector<std::string> outputs;
  std::map<std::string, std::string> functions;      // output pin -> Liberty function
  std::map<std::string, TableIndex> delay_index;     // corner -> shipped template index
  std::map<std::string, double> max_capacitance;     // corner -> shipped output limit
  // corner -> input pin -> shipped pin capacitance, the largest of capacitance,
  // rise_capacitance and fall_capacitance; it only bounds net lengths
  std::map<std::string, std::map<std::string, double>> pin_capacitance;
  std::string netlist;                // run-time copy, build/kit/netlist/FLAVOUR/CELL.sp
};

struct CornerRecord {
  std::string name;                   // TT
  std::string model_source;           // kit model card
  std::string model_copy;             // build/kit/models/7nm_TT.pm
  Conventions conventions;
  std::map<std::string, std::vector<std::string>> liberty;  // flavour -> shipped Liberty files
};

struct KitRecord {
  std::string kit;                    // asap7
  std::string osdi;                   // bsimcmg.osdi
  std::vector<std::string> flavours;  // R, L, SL
  std::vector<CornerRecord> corners;
  std::map<std::string, CellRecord> cells;  // full cell name -> record
  std::string manifest;               // manifest the files were checked against
  std::map<std::string, std::string> files;  // kit or platform file read -> SHA-256
  wire::LayerModel layers;            // setRC.tcl and rcx_patterns.rules in the first header's units

  const CornerRecord& corner(const std::string& name) const;  // throws Error
  const CellRecord& cell(const std::string& name) const;      // throws Error
};

// Flavours and corners of the 7.5-track library
inline const std::vector<std::string> kFlavours = {"R", "L", "SL"};
inline const std::vector<std::string> kCorners = {"TT", "FF", "SS"};

struct KitOptions {
  std::string kit = "asap7";          // any other name is refused
  std::string pdk_root;               // $PDK_ROOT
  std::string flow_home;              // $FLOW_HOME
  std::string build_dir = "build";
  std::vector<std::string> cells;     // base names, e.g. INVx1
  std::vector<std::string> flavours;  // R, L, SL
  std::vector<std::string> corners;   // TT, FF, SS
  std::string manifest = "kit/asap7.sha256";
  // Layer and spacing (um) of every configured net; a layer that is not
  // modelled or a spacing without coupling stops the kit stage
  std::vector<std::pair<std::string, double>> net_splits;
};

// Import everything the later stages need and write build/kit/kit.json
KitRecord import_kit(const KitOptions& options);

// Kit manifest

inline constexpr const char* kWriteManifestCommand = "islet kit --write-manifest";

// SHA-256 by file, each file named as $PDK_ROOT/asap7/... or $FLOW_HOME/platforms/asap7/...
using Manifest = std::map<std::string, std::string>;

// Throws Error naming the manifest when it is missing, or its line when one is garbled
Manifest read_manifest(const std::string& path);

// A file as the manifest names it; a file outside both roots keeps its own path
std::string manifest_name(const std::string& file, const KitOptions& options);

// Every kit and platform file the kit stage reads for the options' flavours and
// corners, all three of each when none are given. The model cards of all three
// corners are always read, to compare them.
std::vector<std::string> kit_files(const KitOptions& options);

// Hash the kit files of the options' scope and write the manifest
Manifest write_manifest(const KitOptions& options);

// Print what was read for each corner
std::string summary(const KitRecord& record);

nlohmann::json to_json(const KitRecord& record);
KitRecord from_json(const nlohmann::json& json);
KitRecord load_record(const std::string& path);  // throws Error when missing or garbled

// Pieces, each tested alone

// Model card copy without exactly version, coremod, capmod and nseg. Throws Error
// naming the source and the line for a line that is not part of a model card.
std::string copy_model_card(const std::string& text, const std::string& source_name);

// Model card file of one corner
struct ModelCardFile {
  std::string corner;                 // TT
  std::string source;                 // file name for messages
  std::string text;
};

// Parameter names listed in a message before "and N more"
constexpr size_t kListedParameters = 12;

// Throws Error unless every file holds the same .model cards with the same
// parameter names, compared without case. The message names each file and
// card that lacks a card or parameter names, the names, and the corners that
// hold them. A garbled line fails as in copy_model_card.
void compare_model_cards(const std::vector<ModelCardFile>& files);

// Resistors below this (ohm) are imported as 0 V sources
constexpr double kResistanceFloor = 1e-3;

// One cell and its PM_ subcircuits from an extracted .sp, with M lines renamed
// to N, W= dropped, $ annotations removed and resistors under the floor
// written as 0 V sources. Throws Error for an unknown cell.
std::string import_cell_netlist(const std::string& netlist_text, const std::string& cell,
                                const std::string& source_name);

// Scale of a Liberty unit in SI: "1ps" with base "s" gives 1e-12. Throws
// Error naming the source and attribute for a unit that is not of the base or
// has an unknown prefix.
double unit_scale(const std::string& text, const std::string& base, const std::string& source,
                  const std::string& attribute);

// Farads of capacitive_load_unit (NUMBER, UNIT), as (1,ff) gives 1e-15
double load_scale(const std::string& number_text, const std::string& unit_text, const std::string& source);

// Header conventions of one shipped Liberty file. Throws Error naming the file
// when a needed attribute is missing or unparsable.
Conventions read_conventions(const std::string& liberty_text, const std::string& source_name);

// Liberty files named by TC, BC or WC_NLDM_LIB_FILES in config.mk, for one flavour
std::vector<std::string> liberty_files_for(const std::string& config_mk_text,
                                           const std::string& platform_dir,
                                           const std::string& corner,
                                           const std::string& flavour);

// SIZE of a macro in a LEF, as area in um2; throws Error for an unknown macro
double lef_area(const std::string& lef_text, const std::string& macro, const std::string& source_name);

}  // namespace islet::kit
