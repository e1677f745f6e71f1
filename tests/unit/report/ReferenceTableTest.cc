// Reference table tests

#include "CaseFiles.hh"
#include "report/ReferenceTable.hh"

using namespace otpole;
using namespace otpole::testing;

namespace {

ReferenceTable parse(const std::string &text)
{
  std::istringstream in(text);
  return parseReferenceTable(in, "case");
}

const std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";
const std::string cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1,A-X,combinational,cell_fall,0 3,";
const std::string good = cell + "257.154,230.018\n";

}  // namespace

TEST(ReferenceTable, ReadsTheRecordedCase)
{
  std::printf("reading the 24 rows cut from signoff's table at tt_025C_1v80\n");
  ReferenceTable table = readReferenceTable(casePath("reference.tt_025C_1v80.csv"));
  ASSERT_EQ(table.rows.size(), 24u);
  EXPECT_EQ(table.otherRows, 0u);
  const ReferenceRow &first = table.rows.front();
  EXPECT_EQ(first.cell, "sky130_fd_sc_hd__lpflow_inputiso1p_1");
  EXPECT_EQ(first.arc, "A-X");
  EXPECT_EQ(first.table, "cell_fall");
  EXPECT_EQ(first.index, "0 3");
  EXPECT_EQ(first.line, 2);
  EXPECT_NEAR(first.signedErrorPct(), 100.0 * (257.154 - 230.018) / 230.018, 1e-12);
  EXPECT_EQ(first.kind(), TableKind::Delay);
  EXPECT_EQ(table.rows.back().kind(), TableKind::Transition);
}

TEST(ReferenceTable, ReadsColumnsInAnyOrderAndLeavesOutOtherTables)
{
  std::printf("reading columns in another order with a constraint row\n");
  ReferenceTable table = parse("kit_ps,own_ps,cell,arc,timing_type,table,index\n"
                               "100,110,c,A-X,combinational,rise_transition,1 2\n"
                               "-20,-25,c,A-X,hold_rising,rise_constraint,0 0\n");
  ASSERT_EQ(table.rows.size(), 1u);
  EXPECT_EQ(table.otherRows, 1u);
  EXPECT_NEAR(table.rows[0].signedErrorPct(), 10.0, 1e-12);
  EXPECT_EQ(table.rows[0].index, "1 2");
}

TEST(ReferenceTable, GarbledTablesFail)
{
  std::printf("reading a bad number, a missing column, a short row, a long row and a kit entry of zero\n");
  failureOf([] { parse(header + cell + "257.1x4,230.018\n"); });
  failureOf([] { parse(header + cell + ",230.018\n"); });
  failureOf([] { parse(header + cell + "nan,230.018\n"); });
  failureOf([] { parse("cell,arc,timing_type,table,index,own_ps\n" + good); });
  failureOf([] { parse(header + good + cell + "257.154\n"); });
  failureOf([] { parse(header + good + cell + "257.154,230,1\n"); });
  failureOf([] { parse(header + good + "\n"); });
  failureOf([] { parse(header + cell + "257.154,0\n"); });
}

TEST(ReferenceTable, EmptyAndMissingTablesFail)
{
  std::printf("reading an empty file, a header alone, constraint rows alone and a missing file\n");
  failureOf([] { parse(""); });
  failureOf([] { parse(header); });
  failureOf([] { parse(header + "c,A-X,setup_rising,rise_constraint,0 0,10,12\n"); });
  failureOf([] { readReferenceTable("/nonexistent/models/reference.tt_025C_1v80.csv"); });
}
