# forge::netlist -- placeholder until its package lands.
namespace eval forge::netlist {}
package provide forge::netlist 0.1
