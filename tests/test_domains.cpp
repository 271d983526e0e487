// ============================================================
// test_domains.cpp  Related power and ground pins from the netlist
// ============================================================
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "config/Model.h"
#include "netlist/Domains.h"

using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/domains/";
const std::string kTop = "dom_top";
const std::vector<std::string> kSupplies = {"VCCD", "VDDIO"};
const std::vector<std::string> kGrounds = {"VSSD", "VSSIO"};

const Netlist& two_domains() {
  static const Netlist netlist = read_netlist(kCases + "two_domains.spice");
  return netlist;
}

PinDomain domain_of(const std::string& pin, PinSide side) {
  return derive_domain(two_domains(), kTop, pin, side, kSupplies, kGrounds);
}

// Text of the error `call` throws, "" when it throws none of type E.
template <typename E, typename F>
std::string error_text(F call) {
  try {
    call();
  } catch (const E& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// ============================================================
// Domains
// ============================================================
TEST(Domains, InputOnTheCoreInverter) {
  PinDomain domain = domain_of("A", PinSide::Input);
  EXPECT_EQ(domain.pin, "A");
  EXPECT_EQ(domain.power, "VCCD");
  EXPECT_EQ(domain.ground, "VSSD");
  EXPECT_EQ(domain.devices, 2u);
}

TEST(Domains, InputTwoLevelsDownOnTheIoRails) {
  PinDomain domain = domain_of("OE_N", PinSide::Input);
  EXPECT_EQ(domain.power, "VDDIO");
  EXPECT_EQ(domain.ground, "VSSIO");
}

TEST(Domains, OutputDrivenFromVddioThroughResistors) {
  PinDomain domain = domain_of("Y", PinSide::Output);
  EXPECT_EQ(domain.power, "VDDIO");
  EXPECT_EQ(domain.ground, "VSSIO");
  EXPECT_EQ(domain.devices, 2u);
}

// The clamps on PAD go to VCCD and VSSD with their gates on those rails, one
// through a resistor, so only the two driver transistors behind the resistors count.
TEST(Domains, InoutReachesItsDriverAndSkipsOffClamps) {
  PinDomain domain = domain_of("PAD", PinSide::Output);
  EXPECT_EQ(domain.power, "VDDIO");
  EXPECT_EQ(domain.ground, "VSSIO");
  EXPECT_EQ(domain.devices, 2u);
}

// A gate on the device's own internal drain is no clamp.
TEST(Domains, DiodeConnectedLoadConducts) {
  PinDomain domain = domain_of("LOAD", PinSide::Output);
  EXPECT_EQ(domain.power, "VDDIO");
  EXPECT_EQ(domain.ground, "VSSIO");
  EXPECT_EQ(domain.devices, 2u);
}

TEST(Domains, TwoSuppliesAreNamed) {
  std::string text = error_text<DomainError>([] { domain_of("BOTH", PinSide::Input); });
  EXPECT_EQ(text, "pin BOTH drives devices of two domains: VCCD, VDDIO; grounds VSSD, VSSIO");
}

TEST(Domains, TwoGroundsAreNamed) {
  std::string text = error_text<DomainError>([] { domain_of("BOTH_GND", PinSide::Input); });
  EXPECT_EQ(text, "pin BOTH_GND drives devices of two ground domains: VSSD, VSSIO");
}

TEST(Domains, OrderOfTheRailsDoesNotMatter) {
  const std::vector<std::string> supplies = {"VDDIO", "VCCD"};
  const std::vector<std::string> grounds = {"VSSIO", "VSSD"};
  for (const std::string pin : {"A", "OE_N", "PAD"}) {
    PinSide side = pin == "PAD" ? PinSide::Output : PinSide::Input;
    PinDomain forward = domain_of(pin, side);
    PinDomain reverse = derive_domain(two_domains(), kTop, pin, side, supplies, grounds);
    EXPECT_EQ(reverse.power, forward.power) << pin;
    EXPECT_EQ(reverse.ground, forward.ground) << pin;
  }
  std::string text = error_text<DomainError>(
      [&] { derive_domain(two_domains(), kTop, "BOTH", PinSide::Input, supplies, grounds); });
  EXPECT_EQ(text, "pin BOTH drives devices of two domains: VCCD, VDDIO; grounds VSSD, VSSIO");
}

// ============================================================
// Failures
// ============================================================
TEST(DomainFailures, PinWithNoTransistor) {
  std::string text = error_text<DomainError>([] { domain_of("NC", PinSide::Input); });
  EXPECT_EQ(text, "pin NC drives no transistor");
  text = error_text<DomainError>([] { domain_of("NC", PinSide::Output); });
  EXPECT_EQ(text, "pin NC is driven by no transistor");
}

// A tie output reaches its rail through resistors only.
TEST(DomainFailures, TieThroughResistorsOnly) {
  std::string text = error_text<DomainError>([] { domain_of("TIE", PinSide::Output); });
  EXPECT_EQ(text, "pin TIE is driven by no transistor; it reaches VDDIO through resistors");
}

TEST(DomainFailures, SideWithNothingReached) {
  std::string text = error_text<DomainError>([] { domain_of("ONLY_N", PinSide::Input); });
  EXPECT_EQ(text, "pin ONLY_N reaches no supply port through pfets");
}

TEST(DomainFailures, UnknownPinOrRail) {
  std::string text = error_text<DomainError>([] { domain_of("NOPE", PinSide::Input); });
  EXPECT_EQ(text, "pin NOPE is not a port of dom_top");
  text = error_text<DomainError>(
      [] { derive_domain(two_domains(), kTop, "A", PinSide::Input, {"VCCD", "VCCHIB"}, kGrounds); });
  EXPECT_EQ(text, "supply VCCHIB is not a port of dom_top");
}

TEST(DomainFailures, MissingFile) {
  std::string path = kCases + "absent.spice";
  std::string text = error_text<InputError>([&] { read_netlist(path); });
  EXPECT_EQ(text, path + ": cannot read netlist");
}

TEST(DomainFailures, MissingTop) {
  std::string text = error_text<InputError>(
      [] { derive_domain(two_domains(), "dom_absent", "A", PinSide::Input, kSupplies, kGrounds); });
  EXPECT_EQ(text, kCases + "two_domains.spice: no .subckt dom_absent");
}

TEST(DomainFailures, GarbledCardsNameTheirLine) {
  Netlist netlist = read_netlist(kCases + "garbled.spice");
  std::string text = error_text<InputError>(
      [&] { derive_domain(netlist, "few_words", "A", PinSide::Input, {"VDD"}, {"VSS"}); });
  EXPECT_EQ(text, kCases + "garbled.spice:5: instance Xbad needs nets and a subcircuit name");
  text = error_text<InputError>(
      [&] { derive_domain(netlist, "three_terminals", "A", PinSide::Input, {"VDD"}, {"VSS"}); });
  EXPECT_EQ(text, kCases + "garbled.spice:10: transistor XN of sky130_fd_pr__nfet_01v8 needs d g s b, has 3 nets");
}

// ============================================================
// Named domains
// ============================================================
TEST(NamedDomains, EitherReachedDomainMayBeNamed) {
  PinDomain core = derive_domain(two_domains(), kTop, "BOTH", PinSide::Input, kSupplies, kGrounds, {"VCCD", "VSSD"});
  EXPECT_EQ(core.power, "VCCD");
  EXPECT_EQ(core.ground, "VSSD");
  EXPECT_EQ(core.other_powers, std::vector<std::string>{"VDDIO"});
  EXPECT_EQ(core.other_grounds, std::vector<std::string>{"VSSIO"});

  PinDomain io = derive_domain(two_domains(), kTop, "BOTH", PinSide::Input, kSupplies, kGrounds, {"VDDIO", "VSSIO"});
  EXPECT_EQ(io.power, "VDDIO");
  EXPECT_EQ(io.other_powers, std::vector<std::string>{"VCCD"});
}

TEST(NamedDomains, NamedDomainTheDevicesNeverReachFails) {
  std::string supply = error_text<DomainError>(
      [] { derive_domain(two_domains(), kTop, "A", PinSide::Input, kSupplies, kGrounds, {"VDDIO", "VSSD"}); });
  EXPECT_NE(supply.find("names VDDIO"), std::string::npos) << supply;
  EXPECT_NE(supply.find("reach VCCD"), std::string::npos) << supply;
  std::string ground = error_text<DomainError>(
      [] { derive_domain(two_domains(), kTop, "A", PinSide::Input, kSupplies, kGrounds, {"VCCD", "VSSIO"}); });
  EXPECT_NE(ground.find("names VSSIO"), std::string::npos) << ground;
}

namespace {

Cell two_domain_cell() {
  Cell cell;
  cell.name = kTop;
  cell.netlist_path = kCases + "two_domains.spice";
  auto port = [](const std::string& name, PortClass kind, RelatedPins named = {}) {
    Port p;
    p.name = name;
    p.kind = kind;
    p.named_related = named;
    return p;
  };
  cell.ports = {port("A", PortClass::Input),       port("OE_N", PortClass::Input),
                port("PAD", PortClass::Inout),     port("Y", PortClass::Output),
                port("TIE", PortClass::Open, {"VDDIO", "VSSIO"}),
                port("VCCD", PortClass::Supply),   port("VDDIO", PortClass::Supply),
                port("VSSD", PortClass::Ground),   port("VSSIO", PortClass::Ground)};
  return cell;
}

}  // namespace

TEST(CellDomains, EveryPortThatIsNoRail) {
  auto domains = cell_domains(two_domain_cell());
  ASSERT_EQ(domains.size(), 5u);
  EXPECT_EQ(domains.at("A").power, "VCCD");
  EXPECT_EQ(domains.at("OE_N").power, "VDDIO");
  EXPECT_EQ(domains.at("PAD").ground, "VSSIO");
  EXPECT_TRUE(domains.at("PAD").unchecked.empty());
  // An open pin with no transistor takes its named domain, with the reason
  EXPECT_EQ(domains.at("TIE").power, "VDDIO");
  EXPECT_NE(domains.at("TIE").unchecked.find("no transistor"), std::string::npos) << domains.at("TIE").unchecked;
}

TEST(CellDomains, UnsettledPinsWithoutANameFail) {
  // An open pin names nothing
  Cell open = two_domain_cell();
  open.ports[4].named_related = {};
  EXPECT_NE(error_text<DomainError>([&] { cell_domains(open); }).find("TIE"), std::string::npos);

  // A signal pin on two domains fails even where an open pin would be excused
  Cell both = two_domain_cell();
  Port pin;
  pin.name = "BOTH";
  pin.kind = PortClass::Input;
  both.ports.push_back(pin);
  std::string text = error_text<DomainError>([&] { cell_domains(both); });
  EXPECT_NE(text.find("two domains: VCCD, VDDIO"), std::string::npos) << text;
}
