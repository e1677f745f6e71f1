// Cell descriptions

#include "arcs/CellDescription.hh"

#include "arcs/BooleanFunction.hh"
#include "arcs/TomlReader.hh"
#include "common/Failure.hh"

#include <algorithm>
#include <cctype>
#include <set>
#include <utility>

namespace otpole {

const char *pgTypeName(PgType type)
{
  switch (type) {
  case PgType::PrimaryPower: return "primary_power";
  case PgType::PrimaryGround: return "primary_ground";
  case PgType::BackupPower: return "backup_power";
  case PgType::Nwell: return "nwell";
  case PgType::Pwell: return "pwell";
  }
  return "";
}

const char *cellKindName(CellKind kind)
{
  return kind == CellKind::Isolation ? "isolation" : "level_shifter";
}

const char *pinRoleName(PinRole role)
{
  switch (role) {
  case PinRole::None: return "none";
  case PinRole::Data: return "data";
  case PinRole::Enable: return "enable";
  }
  return "";
}

std::string CellDescription::fullName() const
{
  return library + "__" + name;
}

const SignalPin &CellDescription::pin(const std::string &pinName) const
{
  for (const SignalPin &candidate : pins)
    if (candidate.name == pinName)
      return candidate;
  throw Failure(name + ": no signal pin " + pinName);
}

const Rail &CellDescription::rail(const std::string &railName) const
{
  for (const Rail &candidate : rails)
    if (candidate.name == railName)
      return candidate;
  throw Failure(name + ": no rail " + railName);
}

std::vector<std::string> CellDescription::inputPins() const
{
  std::vector<std::string> names;
  for (const SignalPin &candidate : pins)
    if (candidate.direction == PinDirection::Input)
      names.push_back(candidate.name);
  return names;
}

const SignalPin &CellDescription::outputPin() const
{
  for (const SignalPin &candidate : pins)
    if (candidate.direction == PinDirection::Output)
      return candidate;
  throw Failure(name + ": no output pin");
}

std::vector<Stage> CellDescription::stagesOnPath(const std::string &pinName, Edge inputEdge) const
{
  // check the pin, so a misspelt pin does not give an empty path
  if (pin(pinName).direction != PinDirection::Input)
    throw Failure(name + ": " + pinName + " is not an input");

  // keep the stages that carry this pin and edge
  std::vector<Stage> path;
  for (const Stage &stage : stages) {
    bool onPin = std::find(stage.pins.begin(), stage.pins.end(), pinName) != stage.pins.end();
    bool onEdge = std::find(stage.inputEdges.begin(), stage.inputEdges.end(), inputEdge) != stage.inputEdges.end();
    if (onPin && onEdge)
      path.push_back(stage);
  }
  if (path.empty())
    throw Failure(name + ": no stage on the path from " + pinName + " " + edgeName(inputEdge));
  return path;
}

namespace {

// Read a key whose value is one of a few words
template <typename Value>
Value chooseWord(const TomlTable &table, const std::string &key,
                 std::initializer_list<std::pair<const char *, Value>> words)
{
  std::string text = table.string(key);
  std::string allowed;
  for (const auto &[word, value] : words) {
    if (text == word)
      return value;
    allowed += allowed.empty() ? word : std::string(", ") + word;
  }
  table.fail(key, "\"" + text + "\" is not one of " + allowed);
}

bool isIdentifier(const std::string &text)
{
  if (text.empty() || std::isdigit(static_cast<unsigned char>(text[0])))
    return false;
  return std::all_of(text.begin(), text.end(),
                     [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

std::string identifier(const TomlTable &table, const std::string &key)
{
  std::string text = table.string(key);
  if (!isIdentifier(text))
    table.fail(key, "\"" + text + "\" is not a plain name");
  return text;
}

template <typename Item>
const Item *findNamed(const std::vector<Item> &items, const std::string &name)
{
  for (const Item &item : items)
    if (item.name == name)
      return &item;
  return nullptr;
}

// Read the rails
std::vector<Rail> readRails(const TomlTable &top, const std::vector<std::string> &ports)
{
  std::vector<Rail> rails;
  std::vector<TomlTable> tables = top.tables("rails");
  for (const TomlTable &table : tables) {
    table.allowOnly({"name", "pg_type", "voltage_name", "related_bias"});
    Rail rail;
    rail.name = identifier(table, "name");
    if (std::find(ports.begin(), ports.end(), rail.name) == ports.end())
      table.fail("name", rail.name + " is not a port");
    if (findNamed(rails, rail.name))
      table.fail("name", rail.name + " is listed twice");
    rail.type = chooseWord<PgType>(table, "pg_type",
                                   {{"primary_power", PgType::PrimaryPower},
                                    {"primary_ground", PgType::PrimaryGround},
                                    {"backup_power", PgType::BackupPower},
                                    {"nwell", PgType::Nwell},
                                    {"pwell", PgType::Pwell}});
    rail.voltageName = identifier(table, "voltage_name");
    if (table.has("related_bias"))
      rail.relatedBias = identifier(table, "related_bias");
    rails.push_back(rail);
  }

  // check each bias pin against the wells
  for (std::size_t index = 0; index < rails.size(); ++index) {
    const Rail &rail = rails[index];
    if (rail.relatedBias.empty())
      continue;
    const Rail *bias = findNamed(rails, rail.relatedBias);
    if (!bias || (bias->type != PgType::Nwell && bias->type != PgType::Pwell))
      tables[index].fail("related_bias", rail.relatedBias + " is not an nwell or pwell rail");
  }
  return rails;
}

// Read the signal pins
std::vector<SignalPin> readPins(const TomlTable &top, const std::vector<std::string> &ports,
                                const std::vector<Rail> &rails)
{
  std::vector<SignalPin> pins;
  for (const TomlTable &table : top.tables("pins")) {
    SignalPin pin;
    pin.name = identifier(table, "name");
    if (std::find(ports.begin(), ports.end(), pin.name) == ports.end())
      table.fail("name", pin.name + " is not a port");
    if (findNamed(rails, pin.name))
      table.fail("name", pin.name + " is already a rail");
    if (findNamed(pins, pin.name))
      table.fail("name", pin.name + " is listed twice");
    pin.direction = chooseWord<PinDirection>(table, "direction",
                                             {{"input", PinDirection::Input}, {"output", PinDirection::Output}});

    // read the keys that belong to the direction
    if (pin.direction == PinDirection::Input) {
      table.allowOnly({"name", "direction", "role", "related_power", "related_ground", "always_on"});
      pin.role = chooseWord<PinRole>(table, "role", {{"data", PinRole::Data}, {"enable", PinRole::Enable}});
    } else {
      table.allowOnly({"name", "direction", "related_power", "related_ground", "always_on", "function",
                       "power_down_function"});
      pin.function = table.string("function");
      pin.powerDownFunction = table.string("power_down_function");
    }

    // check the related rails
    pin.relatedPower = table.string("related_power");
    const Rail *power = findNamed(rails, pin.relatedPower);
    if (!power || (power->type != PgType::PrimaryPower && power->type != PgType::BackupPower))
      table.fail("related_power", pin.relatedPower + " is not a power rail of the cell");
    pin.relatedGround = table.string("related_ground");
    const Rail *ground = findNamed(rails, pin.relatedGround);
    if (!ground || ground->type != PgType::PrimaryGround)
      table.fail("related_ground", pin.relatedGround + " is not a ground rail of the cell");

    pin.alwaysOn = table.optionalBoolean("always_on").value_or(false);
    pins.push_back(pin);
  }
  return pins;
}

// Check the functions of the output pin
void checkFunctions(const TomlTable &table, const SignalPin &output, const std::vector<SignalPin> &pins,
                    const std::vector<Rail> &rails)
{
  // parse the logic function
  BooleanFunction function;
  try {
    function = parseFunction(output.function);
  } catch (const Failure &failure) {
    table.fail("function", failure.what());
  }
  for (const std::string &variable : function.variables()) {
    const SignalPin *pin = findNamed(pins, variable);
    if (!pin || pin->direction != PinDirection::Input)
      table.fail("function", variable + " is not an input pin");
  }

  // parse the power-down function
  BooleanFunction powerDown;
  try {
    powerDown = parseFunction(output.powerDownFunction);
  } catch (const Failure &failure) {
    table.fail("power_down_function", failure.what());
  }
  for (const std::string &variable : powerDown.variables())
    if (!findNamed(rails, variable))
      table.fail("power_down_function", variable + " is not a rail");
}

// Read the stage outputs of the signal path
std::vector<Stage> readStages(const TomlTable &top, const std::vector<SignalPin> &pins,
                              const std::vector<Rail> &rails)
{
  std::vector<Stage> stages;
  std::set<std::string> seen;
  for (const TomlTable &table : top.tables("stages")) {
    table.allowOnly({"cdl", "extracted", "rail", "pins", "input_edges"});
    Stage stage;
    stage.cdlName = table.string("cdl");
    stage.extractedName = table.string("extracted");
    if (!seen.insert(stage.cdlName).second)
      table.fail("cdl", stage.cdlName + " is listed twice");

    // check the rail that drives the stage
    stage.rail = table.string("rail");
    const Rail *rail = findNamed(rails, stage.rail);
    if (!rail || (rail->type != PgType::PrimaryPower && rail->type != PgType::BackupPower))
      table.fail("rail", stage.rail + " is not a power rail of the cell");

    // read the pins and edges that the stage carries
    stage.pins = table.strings("pins");
    for (const std::string &name : stage.pins) {
      const SignalPin *pin = findNamed(pins, name);
      if (!pin || pin->direction != PinDirection::Input)
        table.fail("pins", name + " is not an input pin");
    }
    for (const std::string &word : table.strings("input_edges")) {
      if (word != "rise" && word != "fall")
        table.fail("input_edges", "\"" + word + "\" is neither rise nor fall");
      Edge edge = word == "rise" ? Edge::Rise : Edge::Fall;
      if (std::find(stage.inputEdges.begin(), stage.inputEdges.end(), edge) != stage.inputEdges.end())
        table.fail("input_edges", word + " is listed twice");
      stage.inputEdges.push_back(edge);
    }
    stages.push_back(stage);
  }
  return stages;
}

// Read the isolation section
IsolationSpec readIsolation(const TomlTable &top, const std::vector<SignalPin> &pins)
{
  TomlTable table = top.table("isolation");
  table.allowOnly({"enable", "active_level", "clamp"});
  IsolationSpec isolation;
  isolation.enablePin = table.string("enable");
  const SignalPin *enable = findNamed(pins, isolation.enablePin);
  if (!enable || enable->direction != PinDirection::Input || enable->role != PinRole::Enable)
    table.fail("enable", isolation.enablePin + " is not an input pin with the role enable");
  isolation.activeLevel = chooseWord<Level>(table, "active_level", {{"high", Level::High}, {"low", Level::Low}});
  long long clamp = table.integer("clamp");
  if (clamp != 0 && clamp != 1)
    table.fail("clamp", "expected 0 or 1, found " + std::to_string(clamp));
  isolation.clamp = levelOf(clamp == 1);
  return isolation;
}

// Read the level-shifter section
LevelShifterSpec readLevelShifter(const TomlTable &top, const CellDescription &cell)
{
  TomlTable table = top.table("level_shifter");
  table.allowOnly({"type", "data_pin"});
  LevelShifterSpec shifter;
  shifter.type = chooseWord<std::string>(table, "type", {{"LH", "LH"}, {"HL", "HL"}, {"HL_LH", "HL_LH"}});
  shifter.dataPin = table.string("data_pin");
  const SignalPin *data = findNamed(cell.pins, shifter.dataPin);
  if (!data || data->direction != PinDirection::Input || data->role != PinRole::Data)
    table.fail("data_pin", shifter.dataPin + " is not an input pin with the role data");

  // check that the data pin has a primary power rail of its own
  const Rail *input = findNamed(cell.rails, data->relatedPower);
  if (!input || input->type != PgType::PrimaryPower)
    table.fail("data_pin", "level shifter " + cell.name + ": data pin " + data->name + " is related to " +
                               data->relatedPower + ", which is not a primary_power rail");
  const SignalPin &output = cell.outputPin();
  if (data->relatedPower == output.relatedPower)
    table.fail("data_pin", "level shifter " + cell.name + ": data pin " + data->name + " is related to " +
                               data->relatedPower + ", the same rail as output " + output.name +
                               ", so the cell shifts no level");
  return shifter;
}

// Put items in port order
template <typename Item>
void sortByPort(std::vector<Item> &items, const std::vector<std::string> &ports)
{
  auto position = [&](const Item &item) { return std::find(ports.begin(), ports.end(), item.name) - ports.begin(); };
  std::stable_sort(items.begin(), items.end(),
                   [&](const Item &left, const Item &right) { return position(left) < position(right); });
}

}  // namespace

CellDescription loadCell(const std::string &path)
{
  TomlTable top = TomlTable::parseFile(path);
  top.allowOnly({"name", "library", "kind", "ports", "isolation", "level_shifter", "rails", "pins", "stages"});

  // read the identity and ports
  CellDescription cell;
  cell.path = path;
  cell.name = identifier(top, "name");
  cell.library = identifier(top, "library");
  cell.kind = chooseWord<CellKind>(top, "kind",
                                   {{"isolation", CellKind::Isolation}, {"level_shifter", CellKind::LevelShifter}});
  cell.ports = top.strings("ports");
  for (std::size_t index = 0; index < cell.ports.size(); ++index)
    if (std::count(cell.ports.begin(), cell.ports.end(), cell.ports[index]) > 1)
      top.fail("ports", cell.ports[index] + " is listed twice");

  // read the rails and pins
  cell.rails = readRails(top, cell.ports);
  cell.pins = readPins(top, cell.ports, cell.rails);
  for (const std::string &port : cell.ports)
    if (!findNamed(cell.rails, port) && !findNamed(cell.pins, port))
      top.fail("ports", port + " is neither a rail nor a pin");
  sortByPort(cell.rails, cell.ports);
  sortByPort(cell.pins, cell.ports);

  // check for one output and its functions
  std::vector<TomlTable> pinTables = top.tables("pins");
  int outputs = 0;
  for (std::size_t index = 0; index < pinTables.size(); ++index) {
    const SignalPin &pin = *findNamed(cell.pins, pinTables[index].string("name"));
    if (pin.direction != PinDirection::Output)
      continue;
    ++outputs;
    checkFunctions(pinTables[index], pin, cell.pins, cell.rails);
  }
  if (outputs != 1)
    top.fail("pins", "expected one output pin, found " + std::to_string(outputs));

  // read the section of the kind
  std::size_t enablePins = std::count_if(cell.pins.begin(), cell.pins.end(),
                                      [](const SignalPin &pin) { return pin.role == PinRole::Enable; });
  std::size_t dataPins = std::count_if(cell.pins.begin(), cell.pins.end(),
                                    [](const SignalPin &pin) { return pin.role == PinRole::Data; });
  if (dataPins == 0)
    top.fail("pins", "no input pin with the role data");
  if (cell.kind == CellKind::Isolation) {
    if (top.has("level_shifter"))
      top.fail("level_shifter", "an isolation cell has no level_shifter section");
    cell.isolation = readIsolation(top, cell.pins);
    if (enablePins != 1)
      top.fail("pins", "an isolation cell needs one enable pin, found " + std::to_string(enablePins));
    if (dataPins != 1)
      top.fail("pins", "an isolation cell needs one data pin, found " + std::to_string(dataPins));
  } else {
    if (top.has("isolation"))
      top.fail("isolation", "a level shifter has no isolation section");
    cell.levelShifter = readLevelShifter(top, cell);
    if (enablePins != 0)
      top.fail("pins", "a level shifter has no enable pin");
  }

  // check that every input reaches the output by each edge
  cell.stages = readStages(top, cell.pins, cell.rails);
  const SignalPin &output = cell.outputPin();
  for (const std::string &input : cell.inputPins()) {
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
      std::vector<Stage> path;
      try {
        path = cell.stagesOnPath(input, edge);
      } catch (const Failure &failure) {
        top.fail("stages", failure.what());
      }
      if (path.back().cdlName != output.name || path.back().extractedName != output.name)
        top.fail("stages", "the path from " + input + " " + edgeName(edge) + " ends at " + path.back().cdlName +
                               ", not at " + output.name);
    }
  }
  return cell;
}

}  // namespace otpole
