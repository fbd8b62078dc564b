# forge::ngspice -- placeholder until its package lands.
namespace eval forge::ngspice {}
package provide forge::ngspice 0.1
