// Kit record as JSON
#include <exception>

#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"

namespace islet::kit {

using nlohmann::json;

namespace {

json index_json(const TableIndex& index) {
  return {{"template", index.template_name}, {"slew", index.slew}, {"load", index.load}};
}

TableIndex index_from(const json& j) {
  TableIndex index;
  index.template_name = j.at("template").get<std::string>();
  index.slew = j.at("slew").get<std::vector<double>>();
  index.load = j.at("load").get<std::vector<double>>();
  return index;
}

json conventions_json(const Conventions& c) {
  return {
      {"corner", c.corner},
      {"sources", c.sources},
      {"nom_voltage", c.nom_voltage},
      {"nom_temperature", c.nom_temperature},
      {"nom_process", c.nom_process},
      {"operating_conditions", c.operating_conditions},
      {"input_threshold_pct_rise", c.input_threshold_pct_rise},
      {"input_threshold_pct_fall", c.input_threshold_pct_fall},
      {"output_threshold_pct_rise", c.output_threshold_pct_rise},
      {"output_threshold_pct_fall", c.output_threshold_pct_fall},
      {"slew_lower_threshold_pct_rise", c.slew_lower_threshold_pct_rise},
      {"slew_upper_threshold_pct_rise", c.slew_upper_threshold_pct_rise},
      {"slew_lower_threshold_pct_fall", c.slew_lower_threshold_pct_fall},
      {"slew_upper_threshold_pct_fall", c.slew_upper_threshold_pct_fall},
      {"slew_derate_from_library", c.slew_derate_from_library},
      {"time_unit", c.time_unit},
      {"capacitive_load_unit", c.capacitive_load_unit},
      {"voltage_unit", c.voltage_unit},
      {"current_unit", c.current_unit},
      {"leakage_power_unit", c.leakage_power_unit},
      {"pulling_resistance_unit", c.pulling_resistance_unit},
      {"time_scale", c.time_scale},
      {"capacitance_scale", c.capacitance_scale},
      {"current_scale", c.current_scale},
      {"leakage_power_scale", c.leakage_power_scale},
      {"resistance_scale", c.resistance_scale},
  };
}

Conventions conventions_from(const json& j) {
  Conventions c;
  j.at("corner").get_to(c.corner);
  j.at("sources").get_to(c.sources);
  j.at("nom_voltage").get_to(c.nom_voltage);
  j.at("nom_temperature").get_to(c.nom_temperature);
  j.at("nom_process").get_to(c.nom_process);
  j.at("operating_conditions").get_to(c.operating_conditions);
  j.at("input_threshold_pct_rise").get_to(c.input_threshold_pct_rise);
  j.at("input_threshold_pct_fall").get_to(c.input_threshold_pct_fall);
  j.at("output_threshold_pct_rise").get_to(c.output_threshold_pct_rise);
  j.at("output_threshold_pct_fall").get_to(c.output_threshold_pct_fall);
  j.at("slew_lower_threshold_pct_rise").get_to(c.slew_lower_threshold_pct_rise);
  j.at("slew_upper_threshold_pct_rise").get_to(c.slew_upper_threshold_pct_rise);
  j.at("slew_lower_threshold_pct_fall").get_to(c.slew_lower_threshold_pct_fall);
  j.at("slew_upper_threshold_pct_fall").get_to(c.slew_upper_threshold_pct_fall);
  j.at("slew_derate_from_library").get_to(c.slew_derate_from_library);
  j.at("time_unit").get_to(c.time_unit);
  j.at("capacitive_load_unit").get_to(c.capacitive_load_unit);
  j.at("voltage_unit").get_to(c.voltage_unit);
  j.at("current_unit").get_to(c.current_unit);
  j.at("leakage_power_unit").get_to(c.leakage_power_unit);
  j.at("pulling_resistance_unit").get_to(c.pulling_resistance_unit);
  j.at("time_scale").get_to(c.time_scale);
  j.at("capacitance_scale").get_to(c.capacitance_scale);
  j.at("current_scale").get_to(c.current_scale);
  j.at("leakage_power_scale").get_to(c.leakage_power_scale);
  j.at("resistance_scale").get_to(c.resistance_scale);
  return c;
}

}  // namespace

json to_json(const KitRecord& record) {
  json corners = json::array();
  for (const auto& corner : record.corners) {
    corners.push_back({{"name", corner.name},
                       {"model_source", corner.model_source},
                       {"model_copy", corner.model_copy},
                       {"conventions", conventions_json(corner.conventions)},
                       {"liberty", corner.liberty}});
  }

  json cells = json::object();
  for (const auto& [name, cell] : record.cells) {
    json indexes = json::object();
    for (const auto& [corner, index] : cell.delay_index) indexes[corner] = index_json(index);
    cells[name] = {{"base", cell.base},
                   {"flavour", cell.flavour},
                   {"area", cell.area},
                   {"ports", cell.ports},
                   {"inputs", cell.inputs},
                   {"outputs", cell.outputs},
                   {"functions", cell.functions},
                   {"delay_index", indexes},
                   {"max_capacitance", cell.max_capacitance},
                   {"pin_capacitance", cell.pin_capacitance},
                   {"netlist", cell.netlist}};
  }

  return {{"kit", record.kit},
          {"osdi", record.osdi},
          {"flavours", record.flavours},
          {"corners", corners},
          {"cells", cells},
          {"manifest", record.manifest},
          {"files", record.files},
          {"layers", wire::to_json(record.layers)}};
}

KitRecord from_json(const json& j) {
  KitRecord record;
  j.at("kit").get_to(record.kit);
  j.at("osdi").get_to(record.osdi);
  j.at("flavours").get_to(record.flavours);
  for (const auto& entry : j.at("corners")) {
    CornerRecord corner;
    entry.at("name").get_to(corner.name);
    entry.at("model_source").get_to(corner.model_source);
    entry.at("model_copy").get_to(corner.model_copy);
    corner.conventions = conventions_from(entry.at("conventions"));
    entry.at("liberty").get_to(corner.liberty);
    record.corners.push_back(corner);
  }
  for (const auto& item : j.at("cells").items()) {
    const json& entry = item.value();
    CellRecord cell;
    cell.name = item.key();
    entry.at("base").get_to(cell.base);
    entry.at("flavour").get_to(cell.flavour);
    entry.at("area").get_to(cell.area);
    entry.at("ports").get_to(cell.ports);
    entry.at("inputs").get_to(cell.inputs);
    entry.at("outputs").get_to(cell.outputs);
    entry.at("functions").get_to(cell.functions);
    for (const auto& index : entry.at("delay_index").items()) cell.delay_index[index.key()] = index_from(index.value());
    entry.at("max_capacitance").get_to(cell.max_capacitance);
    entry.at("pin_capacitance").get_to(cell.pin_capacitance);
    entry.at("netlist").get_to(cell.netlist);
    record.cells.emplace(cell.name, cell);
  }
  j.at("manifest").get_to(record.manifest);
  j.at("files").get_to(record.files);
  record.layers = wire::layer_model_from(j.at("layers"));
  return record;
}

KitRecord load_record(const std::string& path) {
  if (!file_exists(path)) throw Error("kit record " + path + " is missing; run the kit stage first");
  std::string text = read_file(path);
  try {
    return from_json(json::parse(text));
  } catch (const json::exception& error) {
    throw Error("kit record " + path + " is garbled: " + error.what());
  }
}

}  // namespace islet::kit
